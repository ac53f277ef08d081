import itertools
import math

import pytest

from nelvo.trim import ACCEPT_V, TARGET_V, TrimError, trim

BETA_MID = 0.6 / 1.4
DBETA = 0.0018


class BetaLaw:
    def __init__(self, vref, offset=0.0, dbeta=DBETA, errors=None):
        self.source = vref + offset
        self.dbeta = dbeta
        self.errors = errors or {}
        self.asked = []

    def vout(self, code):
        return self.source / (BETA_MID - (code - 16) * self.dbeta)

    def read(self, code):
        assert code in range(32), code
        self.asked.append(code)
        return self.vout(code) + self.errors.get(code, 0.0)


def law_for(fraction):
    # reference that puts 1.400 V at this fractional code under the beta law
    return BetaLaw(TARGET_V * (BETA_MID - (fraction - 16) * DBETA))


# exact readings

@pytest.mark.parametrize("vref, offset, code", [
    (0.600, 0.0, 16),
    (0.582, 0.0, 23),
    (0.618, 0.0, 9),
    (0.600, 0.010, 12),
    (0.609, -0.004, 14),
    (0.590, 0.0025, 19),
])
def test_known_code(vref, offset, code):
    meter = BetaLaw(vref, offset)
    result = trim(meter)
    assert result.code == code
    assert result.accepted and result.reason == ""
    assert result.vout_v == pytest.approx(meter.vout(code), abs=1e-12)
    assert abs(result.error_v) < 3.4e-3
    assert {code - 1, code, code + 1} <= set(result.readings)
    assert len(meter.asked) == len(set(meter.asked))


def test_callable_meter():
    meter = BetaLaw(0.582)
    assert trim(meter.read).code == 23


def test_meter_without_read():
    with pytest.raises(TypeError):
        trim(object())


@pytest.mark.parametrize("fraction, code", [(20.5005, 20), (20.503, 21)])
def test_near_half_step(fraction, code):
    # Just above code 20.5 the rounded solve gives 21, yet VOUT of code 20 is
    # still nearer 1.400 V, because 1/VOUT and not VOUT is straight in the code.
    meter = law_for(fraction)
    result = trim(meter)
    assert result.code == code
    assert result.code == min(range(32), key=lambda k: abs(meter.vout(k) - TARGET_V))
    assert {20, 21} <= set(meter.asked)


# reading error

def test_review_case():
    meter = BetaLaw(0.618, errors={16: 0.001, 17: -0.001})
    result = trim(meter)
    assert meter.asked[2] == 5
    assert result.code == 9
    assert result.accepted
    assert abs(result.error_v) <= ACCEPT_V


class FirstSolveError(BetaLaw):
    def __init__(self, vref, offset, pattern):
        at_16, at_17, at_first, at_rest = pattern
        super().__init__(vref, offset, errors={16: at_16, 17: at_17})
        self.at_first, self.at_rest = at_first, at_rest

    def read(self, code):
        if code not in self.errors:
            self.errors[code] = self.at_first if len(self.asked) == 2 else self.at_rest
        return super().read(code)


@pytest.mark.parametrize("vref", [0.582, 0.591, 0.600, 0.609, 0.618])
@pytest.mark.parametrize("offset", [-0.010, 0.0, 0.010])
def test_one_millivolt_errors(vref, offset):
    for pattern in itertools.product((-0.001, 0.001), repeat=4):
        meter = FirstSolveError(vref, offset, pattern)
        result = trim(meter)
        assert result.accepted, pattern
        assert abs(meter.vout(result.code) - TARGET_V) <= ACCEPT_V, pattern


# step checks

def test_swapped_sign():
    with pytest.raises(TrimError, match="sign"):
        trim(BetaLaw(0.600, dbeta=-DBETA))


@pytest.mark.parametrize("scale", [2.0, 0.5])
def test_step_scaled(scale):
    with pytest.raises(TrimError, match="outside"):
        trim(BetaLaw(0.600, dbeta=scale * DBETA))


def test_long_baseline_sign():
    # codes away from the first step fall instead of rising
    meter = BetaLaw(0.582)
    meter.errors = {code: -0.060 for code in range(18, 32)}
    with pytest.raises(TrimError, match="sign"):
        trim(meter)


# unusable readings

@pytest.mark.parametrize("bad, message", [
    (None, "no reading"),
    ("1.4", "not a number"),
    (float("nan"), "not a number"),
    (float("inf"), "not a number"),
    (True, "not a number"),
    (0.0, "outside"),
    (1.8, "outside"),
    (-1.4, "outside"),
    (1.199, "outside"),
    (1.601, "outside"),
])
@pytest.mark.parametrize("where", ["midscale", "first step", "later"])
def test_unusable_reading(bad, message, where):
    meter = BetaLaw(0.582)
    codes = {"midscale": {16}, "first step": {17}, "later": set(range(32)) - {16, 17}}[where]

    def read(code):
        volts = meter.read(code)
        return bad if code in codes else volts

    with pytest.raises(TrimError, match=message):
        trim(read)


# rejected parts

@pytest.mark.parametrize("source, code", [(0.65, 0), (0.55, 31)])
def test_clipped(source, code):
    meter = BetaLaw(source)
    result = trim(meter)
    assert not result.accepted
    assert "clipped" in result.reason
    assert result.code == code
    assert result.vout_v == pytest.approx(meter.vout(code), abs=1e-12)


def test_far_reading_rejected():
    # ladder fault: codes 12 and below read 10 mV low, so no code comes near
    meter = BetaLaw(0.612)
    meter.errors = {code: -0.010 for code in range(13)}
    result = trim(meter)
    assert not result.accepted
    assert "clipped" not in result.reason
    assert result.code == 12
    assert abs(result.error_v) > ACCEPT_V
    assert math.isclose(result.error_v, meter.vout(12) - 0.010 - TARGET_V, abs_tol=1e-12)
