import math
import re
from dataclasses import dataclass

import numpy
from scipy import stats

from nelvo.harness import REFERENCE_V, BenchError, Point, measure

MIDSCALE = 16
BETA_MID = 237 / 553

# trim condition, light and full load
VIN_V = 1.80
TEMP_C = 27.0
LOADS_A = (0.0005, 0.010)

SAMPLES = 30
FIRST_SEED = 1001

# sigma is taken at the upper end of its 90 % confidence interval
CONFIDENCE = 0.90

_SWITCH = re.compile(r"(?m)^\.param MC_MM_SWITCH=\S+[ \t]*$")
_SEED = re.compile(r"(?m)^\.option seed=\S+[ \t]*$")


@dataclass(frozen=True)
class Spread:
    offset_v: float
    load_v: float
    samples: int
    offset_sample_v: float
    load_sample_v: float


def header_with_mismatch(setup, seed):
    # The corner's header carries no mismatch, so each sample gets a copy with
    # the kit's mismatch switch on and a seed of its own.
    text = setup.header.read_text()
    if len(_SWITCH.findall(text)) != 1 or len(_SEED.findall(text)) != 1:
        raise BenchError(f"{setup.header} does not hold one MC_MM_SWITCH line and one seed option")
    text = _SWITCH.sub(".param MC_MM_SWITCH=1", text)
    text = _SEED.sub(f".option seed={seed}", text)
    path = setup.folder / f"mismatch{seed}.spice"
    path.write_text(text)
    return path


def upper_sigma(values):
    count = len(values)
    sample = float(numpy.std(values, ddof=1))
    return sample * math.sqrt((count - 1) / stats.chi2.ppf(1 - CONFIDENCE, count - 1)), sample


def measure_spread(simulate, setup, samples=SAMPLES):
    """Input-referred offset and load shift over mismatch samples of the transistor regulator."""
    points = [Point(MIDSCALE, VIN_V, TEMP_C, load, REFERENCE_V) for load in LOADS_A]
    offsets, shifts = [], []
    lines = []
    for seed in range(FIRST_SEED, FIRST_SEED + samples):
        header = header_with_mismatch(setup, seed)
        light, heavy = measure(simulate, setup, points, f"mismatch{seed}", "nelvo mismatch sample", header)
        offsets.append((light + heavy) / 2 * BETA_MID - REFERENCE_V)
        shifts.append((heavy - light) * BETA_MID)
        lines.append(f"seed {seed} light {light:.6f} heavy {heavy:.6f}")
    if len(set(offsets)) < samples:
        raise BenchError("mismatch samples repeat a value, so the mismatch switch did not act")
    offset, offset_sample = upper_sigma(offsets)
    load, load_sample = upper_sigma(shifts)
    spread = Spread(offset, load, samples, offset_sample, load_sample)
    lines += [f"offset sigma {offset_sample:.6e} upper {offset:.6e}",
              f"load shift sigma {load_sample:.6e} upper {load:.6e}",
              f"offset mean {numpy.mean(offsets):.6e} load shift mean {numpy.mean(shifts):.6e}"]
    (setup.folder / "mismatch.txt").write_text("\n".join(lines) + "\n")
    return spread
