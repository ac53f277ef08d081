import math
import numbers
from dataclasses import dataclass

TARGET_V = 1.400
MIDSCALE = 16
LOWEST_CODE = 0
HIGHEST_CODE = 31

# half of the largest step, at most 6.9 mV, plus 1 mV of reading error
ACCEPT_V = 0.0045

# every code lies between 1.27 and 1.54 V over the reference spread, and the
# margin covers the amplifier offset. A reading beyond comes from a part that
# does not regulate or from a bad contact.
READING_MIN_V = 1.20
READING_MAX_V = 1.60

# a step is 5.3 to 6.8 mV over the codes (6.0 mV at midscale) and moves by 3%
# with the reference. Two readings with up to 1 mV error each widen the first
# step to 3.8 to 8.2 mV, while a halved or doubled step falls outside.
STEP_MIN_V = 0.0035
STEP_MAX_V = 0.0085


class TrimError(Exception):
    pass


@dataclass(frozen=True)
class TrimResult:
    code: int
    vout_v: float
    accepted: bool
    reason: str
    readings: dict
    target_v: float = TARGET_V

    @property
    def error_v(self):
        return self.vout_v - self.target_v


def trim(meter, target_v=TARGET_V):
    read = _reader(meter)
    readings = {}

    def measure(code):
        if code not in readings:
            readings[code] = _checked(code, read(code))
        return readings[code]

    # first step from midscale
    base = measure(MIDSCALE)
    _check_step(MIDSCALE, base, MIDSCALE + 1, measure(MIDSCALE + 1))
    first = _clamp(_nearest(_solve(MIDSCALE, base, MIDSCALE + 1, readings[MIDSCALE + 1], target_v)))

    # solve again over the long baseline
    # The single step carries the error of two readings into every code of the
    # solve, so the code is solved again from midscale to the first answer.
    if first == MIDSCALE:
        second = first
    else:
        _check_step(MIDSCALE, base, first, measure(first))
        second = _nearest(_solve(MIDSCALE, base, first, readings[first], target_v))
    code = _clamp(second)

    # verify with both neighbours
    candidates = [c for c in (code, code - 1, code + 1) if LOWEST_CODE <= c <= HIGHEST_CODE]
    for candidate in candidates:
        measure(candidate)
    best = min(candidates, key=lambda c: abs(readings[c] - target_v))

    # accept or reject
    error = readings[best] - target_v
    if code != second:
        reason = f"code clipped at {code} (solved {second})"
    elif abs(error) > ACCEPT_V:
        reason = f"best reading {error * 1e3:+.1f} mV from {target_v:.3f} V at code {best}"
    else:
        reason = ""
    return TrimResult(best, readings[best], not reason, reason, dict(readings), target_v)


def _reader(meter):
    read = getattr(meter, "read", meter)
    if not callable(read):
        raise TypeError(f"meter {meter!r} is neither callable nor has read(code)")
    return read


def _checked(code, value):
    if value is None:
        raise TrimError(f"no reading at code {code}")
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise TrimError(f"reading at code {code} is not a number: {value!r}")
    volts = float(value)
    if not math.isfinite(volts):
        raise TrimError(f"reading at code {code} is not a number: {value!r}")
    if not READING_MIN_V <= volts <= READING_MAX_V:
        raise TrimError(f"reading at code {code} is {volts:.4f} V, outside {READING_MIN_V:.2f} to {READING_MAX_V:.2f} V")
    return volts


def _check_step(code_a, vout_a, code_b, vout_b):
    step = (vout_b - vout_a) / (code_b - code_a)
    if step <= 0:
        raise TrimError(f"VOUT does not rise from code {code_a} to {code_b} ({step * 1e3:+.2f} mV a step), "
                        f"so the trim sign is swapped")
    if not STEP_MIN_V <= step <= STEP_MAX_V:
        raise TrimError(f"step from code {code_a} to {code_b} reads {step * 1e3:.2f} mV, "
                        f"outside {STEP_MIN_V * 1e3:.1f} to {STEP_MAX_V * 1e3:.1f} mV")


def _solve(code_a, vout_a, code_b, vout_b, target_v):
    # the beta law makes 1/VOUT a straight line in the code
    slope = (1 / vout_b - 1 / vout_a) / (code_b - code_a)
    return code_a + (1 / target_v - 1 / vout_a) / slope


def _nearest(code):
    return math.floor(code + 0.5)


def _clamp(code):
    return min(max(code, LOWEST_CODE), HIGHEST_CODE)
