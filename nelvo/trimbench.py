import math
import os
import random
import re
import sys

from nelvo import trim
from nelvo.harness import (REFERENCE_V, BenchError, Point, Session, measure, parse_points, ramp_deck,
                           ramp_schedule, settings)

REFERENCE_SPREAD = 0.03

TRIM_VIN_V = 1.80
TRIM_TEMP_C = 27.0
TRIM_LOAD_A = 0.005

SUPPLIES_V = (1.65, 1.80, 1.95)
TEMPERATURES_C = (-20.0, 27.0, 85.0)
LOADS_A = (0.0005, 0.010)

# retention, read after the active points at the two ends of the temperature range, at 1.95 V,
# no load and then 1 mA after one entry; 1.65 V is left out to hold CI's CPU budget (a supply
# moved in retention is a step the low-power loop recovers from only slowly, so each supply would
# need an entry of its own)
RETENTION_TEMPERATURES_C = (-20.0, 85.0)
RETENTION_SUPPLY_V = 1.95
RETENTION_LOADS_A = (0.0, 0.001)

CODES = range(trim.LOWEST_CODE, trim.HIGHEST_CODE + 1)

# the clamp's shunt, read over each ramp run of the trimmed part
CLAMP_CURRENT = "@m.xdut.xclamp.xsh.msky130_fd_pr__nfet_01v8[id]"
_CLAMP_LINE = re.compile(r"clamp_read(\d+)\s*=\s*(\S*)")

# codes read in one run around a code that the procedure asks for, and the
# most runs that the procedure may need
ROUND_SPAN = 1
ROUNDS = 6


class Unread(Exception):
    # the procedure asked for a code that no run has read yet
    def __init__(self, code):
        super().__init__(f"code {code} not read yet")
        self.code = code


def draw_reference(seed):
    # An empty seed is a run without a mismatch sample, and it gets the nominal
    # reference so that the row still shows a figure.
    if seed.strip() == "":
        return REFERENCE_V
    try:
        number = int(seed)
    except ValueError:
        raise BenchError(f"SIGNOFF_SEED {seed!r} is not an integer") from None
    spread = random.Random(number).uniform(-REFERENCE_SPREAD, REFERENCE_SPREAD)
    return round(REFERENCE_V * (1 + spread), 6)


def run_procedure(simulate, setup, vref):
    # The procedure reads codes one at a time, as from a tester. Each run reads
    # a batch of codes at the trim condition, and the procedure starts again
    # from its first reading whenever it asks for a code not yet read; it is
    # deterministic, so it repeats its earlier reads from the table.
    table = {}

    def read(code):
        if code in table:
            return table[code]
        if code not in CODES:
            return None
        raise Unread(code)

    batch = [trim.MIDSCALE, trim.MIDSCALE + 1]
    for round_ in range(ROUNDS):
        points = [Point(code, TRIM_VIN_V, TRIM_TEMP_C, TRIM_LOAD_A, vref) for code in batch]
        table.update(zip(batch, measure(simulate, setup, points, f"codes{round_ + 1}", "nelvo trim bench")))
        try:
            return trim.trim(read), table
        except Unread as missing:
            batch = [code for code in range(missing.code - ROUND_SPAN, missing.code + ROUND_SPAN + 1)
                     if code in CODES and code not in table]
    raise BenchError(f"the procedure still asked for new codes after {ROUNDS} runs")


def record(setup, vref, result, conditions, values):
    lines = [f"vref {vref:.6f}", f"result code {result.code} accepted {result.accepted} {result.reason}".rstrip()]
    lines += [f"reading code {code} {volts:.6f}" for code, volts in sorted(result.readings.items())]
    lines += [f"condition {'retention' if point.ret else 'active'} vin {point.vin:g} temp {point.temp:g} "
              f"load {point.load:g} vout {volts:.6f}" for point, volts in zip(conditions, values)]
    (setup.folder / "trim.txt").write_text("\n".join(lines) + "\n")


def active_points(code, vref, temp):
    # through the supplies with the load going up and down in turn, so that one
    # of them changes at a time
    points = []
    for turn, vin in enumerate(SUPPLIES_V):
        loads = LOADS_A if turn % 2 == 0 else LOADS_A[::-1]
        points += [Point(code, vin, temp, load, vref) for load in loads]
    return points


def retention_points(code, vref, temp):
    return [Point(code, RETENTION_SUPPLY_V, temp, load, vref, ret=1) for load in RETENTION_LOADS_A]


def ramp_groups(code, vref):
    # one ramp run a temperature: the active points, then the retention points where read
    groups = []
    for temp in TEMPERATURES_C:
        group = active_points(code, vref, temp)
        if temp in RETENTION_TEMPERATURES_C:
            group += retention_points(code, vref, temp)
        groups.append(group)
    return groups


def clamp_lines(index, until):
    # peak shunt current over the active part of the ramp run, so every point and every
    # move between them counts
    return [
        f"meas tran clamp_peak{index} max {CLAMP_CURRENT} from=0 to={until:.9g}",
        f"let clamp_read{index} = clamp_peak{index}*1e6",
        f"print clamp_read{index}",
    ]


def parse_clamp(text, count):
    """Peak shunt current in uA of each ramp run; a missing, repeated or garbled value is an error."""
    values = {}
    for line in text.splitlines():
        match = _CLAMP_LINE.fullmatch(line.strip())
        if not match:
            continue
        index = int(match[1])
        if index in values or index >= count:
            raise BenchError(f"ngspice printed the clamp current of run {index} twice or out of range")
        try:
            value = float(match[2])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise BenchError(f"garbled clamp current: {line.strip()!r}")
        values[index] = value
    missing = [index for index in range(count) if index not in values]
    if missing:
        raise BenchError(f"no clamp current for run {', '.join(map(str, missing))} of {count}")
    return [values[index] for index in range(count)]


def trim_part(simulate, setup, vref):
    result, table = run_procedure(simulate, setup, vref)
    # trimmed part over supply, temperature and load
    groups = ramp_groups(result.code, vref)
    ends = [ramp_schedule(active_points(result.code, vref, group[0].temp))[1][-1] for group in groups]
    deck = ramp_deck(setup, "nelvo trim bench", groups, after=lambda index: clamp_lines(index, ends[index]),
                     saved=f"vout {CLAMP_CURRENT}")
    text = simulate(deck, setup.folder, "conditions")
    points = [point for group in groups for point in group]
    read = dict(zip(points, parse_points(text, len(points))))
    clamp = parse_clamp(text, len(groups))
    conditions = [Point(result.code, vin, temp, load, vref)
                  for vin in SUPPLIES_V for temp in TEMPERATURES_C for load in LOADS_A]
    retention = [point for point in points if point.ret]
    values = [read[point] for point in conditions]
    record(setup, vref, result, conditions + retention, values + [read[point] for point in retention])
    return result, table, values, [read[point] for point in retention], clamp


def main(environ=None, simulate=None):
    # Every run of a sample goes to one ngspice session unless a simulator is
    # given, so the sample is parsed once and draws its mismatch once.
    environ = os.environ if environ is None else environ
    try:
        setup = settings(environ)
        vref = draw_reference(setup.seed)
        if simulate is None:
            with Session() as session:
                result, table, values, retained, clamp = trim_part(session, setup, vref)
        else:
            result, table, values, retained, clamp = trim_part(simulate, setup, vref)
    except (BenchError, trim.TrimError) as error:
        print(f"trim bench stopped: {error}", file=sys.stderr)
        return 1

    # midscale before trim, scaled to the nominal reference: the offset of the part
    untrimmed = table[trim.MIDSCALE] * REFERENCE_V / vref
    print(f"vref_v = {vref:.6f}")
    print(f"untrimmed_v = {untrimmed:.5f}")
    print(f"trim_code = {result.code}")
    if result.accepted:
        print(f"trim accepted at code {result.code}, reading {result.vout_v:.5f} V")
    else:
        print(f"trim rejected, {result.reason}")
    for volts in values:
        print(f"vout_v = {volts:.5f}")
    for volts in retained:
        print(f"ret_vout_v = {volts:.5f}")
    for current in clamp:
        print(f"clamp_ua = {current:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
