import importlib.util
import itertools
from pathlib import Path

import pytest

from nelvo.trim import ACCEPT_V, TARGET_V, TrimError, trim

BETA_MID = 0.6 / 1.4
DBETA = 0.0018
CASES = Path(__file__).resolve().parent / "cases"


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


class Table:
    # readings of one case file: blank is no reading, text that is no number is passed on as text
    def __init__(self, path):
        lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
        self.expect = lines[0].split()[1:]
        self.readings = {}
        for line in lines[1:]:
            code, _, text = line.partition(" ")
            self.readings[int(code)] = self._value(text.strip())
        assert sorted(self.readings) == list(range(32)), path
        self.asked = []

    @staticmethod
    def _value(text):
        if text == "":
            return None
        try:
            return float(text)
        except ValueError:
            return text

    def read(self, code):
        assert code in range(32), code
        self.asked.append(code)
        return self.readings[code]


def cases(kind):
    found = sorted(path for path in CASES.glob("*.txt") if Table(path).expect[0] == kind)
    assert found, kind
    return [pytest.param(path, id=path.stem) for path in found]


# cases from files

@pytest.mark.parametrize("path", cases("code"))
def test_known_code(path):
    meter = Table(path)
    code = int(meter.expect[1])
    result = trim(meter)
    assert result.code == code
    assert result.accepted and result.reason == ""
    assert result.vout_v == meter.readings[code]
    assert abs(result.error_v) <= ACCEPT_V
    assert code == min(range(32), key=lambda k: abs(meter.readings[k] - TARGET_V))
    assert len(meter.asked) == len(set(meter.asked))


@pytest.mark.parametrize("path", cases("error"))
def test_unusable(path):
    meter = Table(path)
    with pytest.raises(TrimError, match=" ".join(meter.expect[1:])):
        trim(meter)


@pytest.mark.parametrize("path", cases("rejected"))
def test_rejected(path):
    meter = Table(path)
    how, _, code = meter.expect[1:]
    result = trim(meter)
    assert not result.accepted
    assert result.code == int(code)
    assert result.vout_v == meter.readings[int(code)]
    assert ("clipped" in result.reason) == (how == "clipped")
    assert abs(result.error_v) > ACCEPT_V or how == "clipped"


def test_review_case():
    # the one-step solve lands on code 5, and the long baseline brings it back
    meter = Table(CASES / "review_plus_minus_1mv.txt")
    result = trim(meter)
    assert meter.asked[2] == 5
    assert result.code == 9 and result.accepted


def test_case_files_current(tmp_path):
    # the committed files are exactly what the generator writes
    spec = importlib.util.spec_from_file_location("generate", CASES / "generate.py")
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    generator.main(tmp_path)
    written = {path.name: path.read_text() for path in tmp_path.glob("*.txt")}
    committed = {path.name: path.read_text() for path in CASES.glob("*.txt")}
    assert written == committed


# meters

def test_callable_meter():
    meter = BetaLaw(0.582)
    assert trim(meter.read).code == 23


def test_meter_without_read():
    with pytest.raises(TypeError):
        trim(object())


# reading error on every pattern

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
