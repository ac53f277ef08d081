"""Verilog-A model of the regulator: the transistor runs it is fitted to, the fit, and its decks.

The model is model/nelvo.va, compiled by `make model` into build/model/nelvo.osdi.
Its equations are repeated here for the fit, and doc/model.rst gives both.
"""

import math
import re
from dataclasses import dataclass, fields, replace
from pathlib import Path

import numpy as np

from nelvo import harness
from nelvo.harness import BenchError, Point

OSDI = harness.ROOT / "build" / "model" / "nelvo.osdi"
MODULE = "nelvo"
CARD = "nelvo_model"
LEVEL_NET = "xdut.a"

MIDSCALE = 16
LOADS_A = (0.0005, 0.010)
SUPPLIES_V = (1.65, 1.80, 1.95)
TEMPERATURES_C = (-20.0, 27.0, 85.0)
DROPOUT_CODE = 31
DROPOUT_LOAD_A = 0.010
DROPOUT_SUPPLIES_V = (1.55, 1.60)
TRIM_VIN_V = 1.80
TRIM_TEMP_C = 27.0
TRIM_LOAD_A = 0.005

# retention below 0.4 mA is held by the output clamp, which the model leaves out
RETENTION_CODES = (0, MIDSCALE, 31)
RETENTION_VIN_V = 1.80
RETENTION_TEMP_C = 27.0
RETENTION_LOAD_A = 0.001
RETENTION_STATE = harness.ROOT / "benches" / "retention_state.sp"

# the supply of benches/sources.sp reaches VIN through 0.1 Ohm, which carries the load
SUPPLY_OHM = 0.1

# the load step of benches/step.sp, simulated through the rising edge and the
# heavy-load plateau only; a 10 ns step reads the undershoot within 0.1 mV of
# the 2 ns step and takes a quarter of the time
STEP_LOAD = "pwl(0 0.5m 5u 0.5m 6u 10m 16u 10m 17u 0.5m 27u 0.5m)"
STEP_TRAN = "tran 10n 16u"
STEP_FIGURES = ("undershoot_mv", "settle_mv")

# fixed parameters, written on the model card
FIXED = {
    "ladder_units": 553,
    "midscale_units": 237,
    "shorted_units": 118,
    "ladder_ohm": 408e3,
    "trim_width": 0.01,
    "vin_nom": 1.8,
    "tnom": 27.0,
    "i_ref": 1e-3,
    "i_min": 0.4e-3,
    "i_max": 12e-3,
    "vsd_min": 0.01,
    "rail_ceiling": 2.0,
    "ispec": 0.4e-3,
    "vslope": 0.07,
    "fu_light": 0.35e6,
    "fu_heavy": 1.05e6,
    "i_light": 0.5e-3,
    "i_heavy": 10e-3,
    "fgate": 15e6,
    "dc_gain": 1e6,
    "gnode": 1e-3,
}

RAIL_WIDTHS_V = tuple(np.round(np.arange(0.030, 0.0701, 0.0025), 4))

# gate_gain search on the model's own load step
STEP_TOLERANCE = 0.02
STEP_ROUNDS = 5
STEP_GAIN_LIMITS = (0.2, 20.0)

_LEVEL_LINE = re.compile(rf"v\({re.escape(LEVEL_NET)}\)\s*=\s*(\S*)")


@dataclass(frozen=True)
class Reading:
    point: Point
    vout_v: float
    level_v: float


@dataclass(frozen=True)
class ModelParameters:
    vos: float = 0.0
    line: float = 0.0
    tc1: float = 0.0
    tc2: float = 0.0
    rload: float = 0.0
    drive0: float = 0.8
    drive_log: float = 0.0
    drive_load: float = 0.0
    drive_vsd: float = 0.0
    drive_vsd_log: float = 0.0
    drive_temp: float = -3e-3
    drive_temp_log: float = 0.0
    drive_line: float = 0.0
    kpass: float = 0.3
    rail_top: float = 0.0
    rail_bottom: float = 0.2
    rail_width: float = 0.05
    gate_gain: float = 1.0
    vos_ret: float = 0.0

    def items(self):
        return [(field.name, getattr(self, field.name)) for field in fields(self)]

    def text(self):
        return "".join(f"{name} {value:.9g}\n" for name, value in self.items())

    def write(self, folder, name="model.txt"):
        path = Path(folder) / name
        path.write_text(self.text())
        return path


# model equations

def beta(code, ret=0):
    """Ladder ratio; in retention the top shorted_units of the string are shorted."""
    kept = FIXED["ladder_units"] - np.asarray(ret) * FIXED["shorted_units"]
    return (FIXED["midscale_units"] - (code - MIDSCALE)) / kept


def softplus(x):
    return np.where(x > 0, x + np.log1p(np.exp(-np.abs(x))), np.log1p(np.exp(np.minimum(x, 0))))


def within(x, low, high, soft):
    raised = low + soft * softplus((x - low) / soft)
    return high - soft * softplus((high - raised) / soft)


def rail_term(amplitude, distance, width):
    if amplitude <= 0:
        return np.zeros_like(np.asarray(distance, dtype=float))
    exponent = math.log(amplitude) - np.asarray(distance) / width
    return np.exp(exponent - 0.25 * softplus(4 * (exponent - math.log(FIXED["rail_ceiling"]))))


def _conditions(vin, temp, load, vout):
    vin, temp, load, vout = (np.asarray(value, dtype=float) for value in (vin, temp, load, vout))
    vin = vin - SUPPLY_OHM * load
    clamped = within(load, FIXED["i_min"], FIXED["i_max"], 0.05 * FIXED["i_min"])
    logi = np.log(clamped / FIXED["i_ref"])
    vsd = vin - vout
    vsd_pos = 0.5 * (vsd + np.sqrt(vsd * vsd + FIXED["vsd_min"] ** 2))
    return clamped, logi, vsd, vsd_pos, temp - FIXED["tnom"], vin - FIXED["vin_nom"]


def drive_features(vin, temp, load, vout):
    """Columns of the drive law, in the order of DRIVE_TERMS."""
    clamped, logi, vsd, vsd_pos, dtemp, dline = _conditions(vin, temp, load, vout)
    return np.column_stack([np.ones_like(logi), logi, clamped, vsd, logi * vsd, dtemp, logi * dtemp, dline,
                            np.asarray(load, dtype=float) / vsd_pos])


DRIVE_TERMS = ("drive0", "drive_log", "drive_load", "drive_vsd", "drive_vsd_log", "drive_temp",
               "drive_temp_log", "drive_line")


def drive(parameters, vin, temp, load, vout):
    """VIN less the amplifier output level A."""
    columns = drive_features(vin, temp, load, vout)
    weights = [getattr(parameters, name) for name in DRIVE_TERMS] + [1 / parameters.kpass]
    return columns @ np.array(weights)


def offset_features(vin, temp, load):
    dtemp = np.asarray(temp, dtype=float) - FIXED["tnom"]
    vin = np.asarray(vin, dtype=float) - SUPPLY_OHM * np.asarray(load, dtype=float)
    return np.column_stack([np.ones_like(dtemp), vin - FIXED["vin_nom"], dtemp,
                            dtemp * dtemp, -np.asarray(load, dtype=float)])


OFFSET_TERMS = ("vos", "line", "tc1", "tc2", "rload")


def input_error(parameters, vin, temp, load, vout):
    """The amplifier's input error at an output voltage: offset, drift and the rail terms."""
    offset = offset_features(vin, temp, load) @ np.array([getattr(parameters, name) for name in OFFSET_TERMS])
    headroom = drive(parameters, vin, temp, load, vout)
    level = np.asarray(vin, dtype=float) - SUPPLY_OHM * np.asarray(load, dtype=float) - headroom
    return (offset + rail_term(parameters.rail_top, headroom, parameters.rail_width)
            - rail_term(parameters.rail_bottom, level, parameters.rail_width))


def predict(parameters, points):
    """DC output of the model at each point, solved in Python as the simulator would."""
    code = np.array([point.code for point in points])
    ret = np.array([point.ret for point in points])
    vin = np.array([point.vin for point in points], dtype=float)
    temp = np.array([point.temp for point in points], dtype=float)
    load = np.array([point.load for point in points], dtype=float)
    vref = np.array([point.vref for point in points], dtype=float)

    def excess(vout):
        offset = input_error(parameters, vin, temp, load, vout) + ret * parameters.vos_ret
        return (vref + offset) / beta(code, ret) - vout

    # the excess falls as the output rises, from above zero at -1 V to below it above VIN
    low = np.full(len(points), -1.0)
    high = vin + 1.0
    if not ((excess(low) > 0) & (excess(high) < 0)).all():
        raise BenchError("the model has no output between -1 V and VIN + 1 V at some point")
    for _ in range(60):
        middle = 0.5 * (low + high)
        above = excess(middle) > 0
        low = np.where(above, middle, low)
        high = np.where(above, high, middle)
    return 0.5 * (low + high)


# points

def fit_points(vdd, temp):
    """Operating points of the fit and the comparison at a corner's supply and temperature."""
    points = [Point(code, vdd, temp, load) for load in LOADS_A for code in harness.CODES]
    points += [Point(MIDSCALE, vin, temp, load) for vin in SUPPLIES_V for load in LOADS_A]
    points += [Point(MIDSCALE, vdd, other, load) for other in TEMPERATURES_C for load in LOADS_A]
    points += [Point(DROPOUT_CODE, vin, temp, DROPOUT_LOAD_A) for vin in DROPOUT_SUPPLIES_V]
    points += [Point(MIDSCALE, TRIM_VIN_V, TRIM_TEMP_C, TRIM_LOAD_A), Point(MIDSCALE, vdd, temp, TRIM_LOAD_A)]
    unique = []
    for point in points:
        if not any(_same(point, other) for other in unique):
            unique.append(point)
    return unique


def retention_points():
    return [Point(code, RETENTION_VIN_V, RETENTION_TEMP_C, RETENTION_LOAD_A, ret=1) for code in RETENTION_CODES]


def _same(one, other):
    return (one.code == other.code and abs(one.vin - other.vin) < 1e-9 and abs(one.temp - other.temp) < 1e-9
            and abs(one.load - other.load) < 1e-12 and abs(one.vref - other.vref) < 1e-9)


# transistor runs

def retained(points):
    """True for points all in retention, False for points all active; a deck holds one range."""
    modes = {point.ret for point in points}
    if len(modes) != 1 or not modes <= {0, 1}:
        raise BenchError(f"the points of one deck must share RET at 0 or 1, not {sorted(modes)}")
    return modes == {1}


def mode_lines(points):
    return ["alter VRETC dc=1"] if retained(points) else []


def transistor_deck(setup, points, title="nelvo model fit"):
    control = [f"print v(vout) v({LEVEL_NET})" if line == "print v(vout)" else line
               for line in harness.op_lines(points)]
    if not retained(points):
        return harness.control_deck(setup, title, control, saved=f"vout {LEVEL_NET}")

    # a retention op starts from the mode cell's retention state, where gmin
    # stepping alone can stall
    return harness.control_deck(setup, f"{title}, retention", mode_lines(points) + control,
                                saved=f"vout {LEVEL_NET}", extra=[f'.include "{RETENTION_STATE}"', ""])


def parse_levels(text, count):
    """The amplifier output level of each marked point, as parse_points reads v(vout)."""
    marker = re.compile(rf"{harness.MARKER} (\d+)")
    values = {}
    current = None
    for line in text.splitlines():
        line = line.strip()
        mark = marker.fullmatch(line)
        if mark:
            current = int(mark[1])
            values.setdefault(current, None)
            continue
        value = _LEVEL_LINE.fullmatch(line)
        if value:
            if current is None or values.get(current) is not None:
                raise BenchError(f"v({LEVEL_NET}) printed outside a point: {line!r}")
            values[current] = _number(value[1], f"v({LEVEL_NET}) at point {current}", line)
    missing = [index for index in range(count) if values.get(index) is None]
    if missing:
        raise BenchError(f"no v({LEVEL_NET}) for point {', '.join(map(str, missing))} of {count}")
    return [values[index] for index in range(count)]


def _number(text, what, line):
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"garbled {what}: {line!r}") from None
    if not math.isfinite(value):
        raise BenchError(f"garbled {what}: {line!r}")
    return value


def run_transistors(simulate, setup, points, name="transistors"):
    """v(vout) and the amplifier output level at each point, from one ngspice run."""
    text = simulate(transistor_deck(setup, points), setup.folder, name)
    vouts = harness.parse_points(text, len(points))
    levels = parse_levels(text, len(points))
    return [Reading(point, vout, level) for point, vout, level in zip(points, vouts, levels)]


def step_deck(netlist_lines):
    return "\n".join(netlist_lines + [
        ".control",
        "set num_threads=1",
        "save vout",
        STEP_TRAN,
        "meas tran before find v(vout) at=4.9u",
        "meas tran lowest min v(vout) from=5u to=16u",
        "meas tran high_final find v(vout) at=16u",
        "let rise_error = abs(v(vout) - high_final)",
        "meas tran rise_settle max rise_error from=8u to=16u",
        "let undershoot_mv = (before - lowest)*1e3",
        "let settle_mv = rise_settle*1e3",
        'echo "undershoot_mv = $&undershoot_mv"',
        'echo "settle_mv = $&settle_mv"',
        ".endc",
        ".end",
        "",
    ])


def run_transistor_step(simulate, setup, name="transistor_step"):
    """Undershoot and settling of the transistors for the 0.5 to 10 mA step into 1 nF."""
    deck = step_deck(harness.netlist(setup, "nelvo model fit, load step", load=STEP_LOAD))
    return harness.parse_figures(simulate(deck, setup.folder, name), STEP_FIGURES)


# fit

def fit(readings):
    """Model parameters from the transistor readings; gate_gain keeps its default (see fit_load_step)."""
    if len(readings) < 20:
        raise BenchError(f"{len(readings)} readings are too few for the fit")
    codes = np.array([reading.point.code for reading in readings])
    vin = np.array([reading.point.vin for reading in readings])
    temp = np.array([reading.point.temp for reading in readings])
    load = np.array([reading.point.load for reading in readings])
    vref = np.array([reading.point.vref for reading in readings])
    vout = np.array([reading.vout_v for reading in readings])
    level = np.array([reading.level_v for reading in readings])
    if not (np.isfinite(vout).all() and np.isfinite(level).all()):
        raise BenchError("a reading is not a number")

    # drive law, from the measured amplifier output
    columns = drive_features(vin, temp, load, vout)
    supply = vin - SUPPLY_OHM * load
    weights = _solve(columns, supply - level, "drive law")
    if weights[-1] <= 0:
        raise BenchError(f"the fit gives the pass device no triode term ({weights[-1]:.3g} V^2/A)")
    values = dict(zip(DRIVE_TERMS, weights[:-1]))
    values["kpass"] = 1 / weights[-1]
    headroom = columns @ weights

    # offset, drift and rail terms
    # The bottom rail is always kept, since it sets the dropout; the top rail
    # only where it lowers the worst error.
    ratio = beta(codes)
    error = vout * ratio - vref
    offsets = offset_features(vin, temp, load)
    best = None
    for width in RAIL_WIDTHS_V:
        for top in (False, True):
            rails = [_exponential(-headroom / width)] if top else []
            rails.append(-_exponential(-(supply - headroom) / width))
            matrix = np.column_stack([offsets] + rails)
            solution, _, rank, _ = np.linalg.lstsq(matrix, error, rcond=None)
            if rank < matrix.shape[1] or not np.isfinite(solution).all() or (solution[len(OFFSET_TERMS):] <= 0).any():
                continue
            worst = np.max(np.abs(matrix @ solution - error) / ratio)
            if best is None or worst < best[0] - 1e-6:
                best = (worst, width, top, solution)
    if best is None:
        raise BenchError("the fit finds no lower rail of the amplifier, so the model would have no dropout")
    _, width, top, solution = best
    values.update(zip(OFFSET_TERMS, solution[:len(OFFSET_TERMS)]))
    values["rail_top"] = solution[len(OFFSET_TERMS)] if top else 0.0
    values["rail_bottom"] = solution[-1]
    values["rail_width"] = float(width)
    return ModelParameters(**{name: float(value) for name, value in values.items()})


def _exponential(exponent):
    # the ceiling of rail_term bends it only in deep dropout, beyond the fit points
    return np.exp(np.minimum(exponent, 60.0))


def _solve(matrix, target, what):
    solution, _, rank, _ = np.linalg.lstsq(matrix, target, rcond=None)
    if rank < matrix.shape[1] or not np.isfinite(solution).all():
        raise BenchError(f"the readings do not determine the {what}")
    return solution


# model decks

def load_lines():
    """Lines that load build/model/nelvo.osdi and declare the model card with its fixed parameters."""
    if not OSDI.is_file():
        raise BenchError(f"{OSDI} is missing; run `make model`")
    fixed = " ".join(f"{name}={value:.9g}" for name, value in FIXED.items())
    return [".control", f"pre_osdi {OSDI}", ".endc", f".model {CARD} {MODULE} {fixed}"]


def instance_line(name, nodes, parameters, **overrides):
    """One model instance on nodes (VIN VSS VOUT VREF TRIM4..TRIM0 RET), with its own parameters."""
    if len(nodes) != 10:
        raise BenchError(f"the model has 10 ports, {len(nodes)} nodes given")
    unknown = set(overrides) - {field.name for field in fields(parameters)}
    if unknown:
        raise BenchError(f"no model parameter {', '.join(sorted(unknown))}")
    values = replace(parameters, **overrides)
    element = name if name[:1].lower() == "n" else f"N{name}"
    return " ".join([element, *nodes, CARD] + [f"{key}={value:.9g}" for key, value in values.items()])


def model_netlist(setup, title, parameters, load="dc 0.5m"):
    """The model in the place of the transistors, with the same sources, 1 nF and current load."""
    return [
        title,
        f".param vdd={setup.vdd:g}",
        f'.include "{harness.SOURCES}"',
        *load_lines(),
        "",
        instance_line("xdut", ["vin", "0", "vout", "vref", "t4", "t3", "t2", "t1", "t0", "ret"], parameters),
        f"CL vout 0 {harness.LOAD_CAP}",
        f"IL vout 0 {load}",
        "",
        "* the default reltol lets a point in dropout stop up to a millivolt short, and",
        "* the direct iteration from zero can stall there where gmin stepping does not",
        ".options reltol=1e-6 noopiter",
        "",
    ]


def model_deck(setup, parameters, points, title="nelvo model operating points"):
    lines = model_netlist(setup, title, parameters)
    lines += [".control", "set num_threads=1", "set numdgt=10", "save vout"]
    lines += mode_lines(points) + harness.op_lines(points)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def simulate_model(simulate, setup, parameters, points, name="model"):
    """v(vout) of the model at each point, from one ngspice run."""
    text = simulate(model_deck(setup, parameters, points), setup.folder, name)
    return harness.parse_points(text, len(points))


def simulate_model_step(simulate, setup, parameters, name="model_step"):
    lines = model_netlist(setup, "nelvo model, load step", parameters, load=STEP_LOAD)
    return harness.parse_figures(simulate(step_deck(lines), setup.folder, name), STEP_FIGURES)


def fit_retention(parameters, held):
    """The amplifier's extra offset in retention, where it runs on its low-power lines, from the
    midscale point; the other retention points then judge it."""
    middle = [reading for reading in held if reading.point.code == MIDSCALE]
    if len(middle) != 1:
        raise BenchError("the retention points need exactly one at midscale")
    reading = middle[0]
    base = replace(parameters, vos_ret=0.0)
    error = reading.vout_v - predict(base, [reading.point])[0]
    return replace(base, vos_ret=float(error * beta(MIDSCALE, 1)))


def fit_load_step(simulate, setup, parameters, undershoot_mv):
    """gate_gain for the model's undershoot to match the transistors', and the model's step figures.

    The undershoot falls about as 1/gate_gain, so each round corrects the gain
    by the power that the last two rounds show.
    """
    if not undershoot_mv > 0:
        raise BenchError(f"the transistors' undershoot {undershoot_mv} mV is not positive")
    low, high = STEP_GAIN_LIMITS
    history = []
    gain = parameters.gate_gain
    for round_ in range(STEP_ROUNDS):
        parameters = replace(parameters, gate_gain=gain)
        figures = simulate_model_step(simulate, setup, parameters, f"model_step{round_ + 1}")
        history.append((gain, figures["undershoot_mv"]))
        if not figures["undershoot_mv"] > 0:
            raise BenchError(f"the model's undershoot is {figures['undershoot_mv']} mV at gate_gain {gain:g}")
        if abs(figures["undershoot_mv"] / undershoot_mv - 1) <= STEP_TOLERANCE:
            return parameters, figures
        power = 1.0
        if len(history) > 1:
            (gain_a, shoot_a), (gain_b, shoot_b) = history[-2:]
            if gain_a != gain_b and shoot_a != shoot_b:
                power = min(max(math.log(shoot_a / shoot_b) / math.log(gain_b / gain_a), 0.3), 3.0)
        gain = min(max(gain * (figures["undershoot_mv"] / undershoot_mv) ** (1 / power), low), high)
    raise BenchError(f"the model's undershoot did not reach {undershoot_mv:.1f} mV within {STEP_ROUNDS} rounds "
                     f"(last {history[-1][1]:.1f} mV at gate_gain {history[-1][0]:.3g})")
