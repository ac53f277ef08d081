import math
import os
import random
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from nelvo import trim

REFERENCE_V = 0.600
REFERENCE_SPREAD = 0.03

TRIM_VIN_V = 1.80
TRIM_TEMP_C = 27.0
TRIM_LOAD_A = 0.005

SUPPLIES_V = (1.65, 1.80, 1.95)
TEMPERATURES_C = (-20.0, 27.0, 85.0)
LOADS_A = (0.0005, 0.010)

CODES = range(trim.LOWEST_CODE, trim.HIGHEST_CODE + 1)
TRIM_BITS = (4, 3, 2, 1, 0)

# the chosen code is simulated again at the trim condition in the second run,
# and a larger difference means the two runs drew different mismatch
REPEAT_LIMIT_V = 1e-4

# the levels above the leaf cells, which the sign-off netlist leaves out
UPPER_CELLS = ("cells/nelvo_core.spice", "cells/nelvo.spice")

NGSPICE_MINUTES = 20
MARKER = "nelvo_point"

# codes read in one run around a code that the procedure asks for, and the
# most runs that the procedure may need
ROUND_SPAN = 2
ROUNDS = 6

_MARK_LINE = re.compile(rf"{MARKER} (\d+)")
_VALUE_LINE = re.compile(r"v\(vout\)\s*=\s*(\S*)")
_NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
_FAILURE = re.compile(
    r"\berror\b|aborted|transient op|source stepping failed|timestep too small|dc solution failed|"
    r"not available|singular|no such|undefined|unable to open|can't open|could not|checkvalid",
    re.IGNORECASE)


class BenchError(Exception):
    pass


class Unread(Exception):
    # the procedure asked for a code that no run has read yet
    def __init__(self, code):
        super().__init__(f"code {code} not read yet")
        self.code = code


@dataclass(frozen=True)
class Setup:
    header: Path
    netlist: Path
    upper: tuple
    folder: Path
    vref: float


@dataclass(frozen=True)
class Point:
    code: int
    vin: float
    temp: float
    load: float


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


def trim_levels(code, vin):
    if code not in CODES:
        raise BenchError(f"trim code {code} is outside {CODES.start} to {CODES.stop - 1}")
    return [(bit, vin if code >> bit & 1 else 0.0) for bit in TRIM_BITS]


def deck(header, netlist, vref, points, upper=()):
    lines = [
        "nelvo trim bench",
        f'.include "{header}"',
        f'.include "{netlist}"',
        *(f'.include "{path}"' for path in upper),
        "",
        f"vsupply supply 0 dc {TRIM_VIN_V}",
        "rsupply supply vin 0.1",
        f"vreference reference 0 dc {vref:.6f}",
        "rreference reference vref 20k",
    ]
    for bit in TRIM_BITS:
        lines += [f"vtrim{bit} drive{bit} 0 dc 0", f"rtrim{bit} drive{bit} trim{bit} 1k"]
    lines += [
        "xdut vin 0 vout vref trim4 trim3 trim2 trim1 trim0 nelvo",
        "cload vout 0 1n",
        f"iload vout 0 dc {TRIM_LOAD_A}",
        "",
        "* the direct iteration from zero never converges in this circuit, so every op",
        "* starts with gmin stepping",
        ".options noopiter",
        "",
        ".control",
        "set num_threads=1",
        "set numdgt=10",
        "save vout",
    ]

    # operating points
    # Every point clears the plots first, so a failed op prints no value
    # rather than the one before it.
    for index, point in enumerate(points):
        lines.append(f"alter vsupply dc={point.vin:g}")
        lines += [f"alter vtrim{bit} dc={level:g}" for bit, level in trim_levels(point.code, point.vin)]
        lines += [
            f"alter iload dc={point.load:g}",
            f"option temp={point.temp:g}",
            "destroy all",
            "op",
            f"echo {MARKER} {index}",
            "print v(vout)",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def parse(text, count):
    values = {}
    current = None
    for line in text.splitlines():
        line = line.strip()
        mark = _MARK_LINE.fullmatch(line)
        if mark:
            current = int(mark[1])
            if current in values or current >= count:
                raise BenchError(f"ngspice printed point {current} twice or out of order")
            values[current] = None
            continue
        value = _VALUE_LINE.fullmatch(line)
        if value:
            if current is None:
                raise BenchError(f"v(vout) printed outside a point: {line!r}")
            if not _NUMBER.fullmatch(value[1]) or not math.isfinite(float(value[1])):
                raise BenchError(f"garbled v(vout) at point {current}: {line!r}")
            values[current] = float(value[1])
            current = None
    missing = [index for index in range(count) if values.get(index) is None]
    if missing:
        raise BenchError(f"no v(vout) for point {', '.join(map(str, missing))} of {count}")
    return [values[index] for index in range(count)]


def log_failures(text):
    return [line.strip() for line in text.splitlines() if _FAILURE.search(line)]


def run_ngspice(text, folder, name):
    program = shutil.which("ngspice")
    if program is None:
        raise BenchError("ngspice is not on PATH")
    path = folder / f"{name}.sp"
    path.write_text(text)
    try:
        done = subprocess.run([program, "-b", path.name], cwd=folder, capture_output=True, text=True,
                              errors="replace", timeout=NGSPICE_MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice run {name} took over {NGSPICE_MINUTES} minutes") from None
    (folder / f"{name}.log").write_text(done.stdout)
    (folder / f"{name}.err").write_text(done.stderr)
    failures = log_failures(done.stdout + "\n" + done.stderr)
    if failures:
        raise BenchError(f"ngspice run {name} failed: {failures[0]} (see {folder / name}.log and .err)")
    if done.returncode != 0:
        raise BenchError(f"ngspice run {name} exited with code {done.returncode} (see {folder / name}.err)")
    return done.stdout


def measure(simulate, setup, points, name):
    text = simulate(deck(setup.header, setup.netlist, setup.vref, points, setup.upper), setup.folder, name)
    return parse(text, len(points))


def run_procedure(simulate, setup):
    # The procedure reads codes one at a time, as from a tester. Each ngspice
    # run reads a batch of codes at the trim condition, and the procedure starts
    # again from its first reading whenever it asks for a code not yet read;
    # it is deterministic, so it repeats its earlier reads from the table.
    table = {}
    batch = [trim.MIDSCALE, trim.MIDSCALE + 1]
    for round_ in range(ROUNDS):
        points = [Point(code, TRIM_VIN_V, TRIM_TEMP_C, TRIM_LOAD_A) for code in batch]
        table.update(zip(batch, measure(simulate, setup, points, f"codes{round_ + 1}")))

        def read(code):
            if code in table:
                return table[code]
            if code not in CODES:
                return None
            raise Unread(code)

        try:
            return trim.trim(read), table
        except Unread as missing:
            batch = [code for code in range(missing.code - ROUND_SPAN, missing.code + ROUND_SPAN + 1)
                     if code in CODES and code not in table]
    raise BenchError(f"the procedure still asked for new codes after {ROUNDS} runs")


def settings(environ):
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_SEED")
    missing = [name for name in names if name not in environ]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set")
    files = []
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = Path(environ[name]).resolve()
        if not environ[name] or not path.is_file():
            raise BenchError(f"{name} names no file: {environ[name]!r}")
        files.append(path)
    upper = tuple(Path(name).resolve() for name in UPPER_CELLS)
    for path in upper:
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    if not environ["SIGNOFF_DIR"]:
        raise BenchError("SIGNOFF_DIR is empty")
    folder = Path(environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return Setup(files[0], files[1], upper, folder, draw_reference(environ["SIGNOFF_SEED"]))


def record(setup, result, conditions, values):
    lines = [f"vref {setup.vref:.6f}", f"result code {result.code} accepted {result.accepted} {result.reason}".rstrip()]
    lines += [f"reading code {code} {volts:.6f}" for code, volts in sorted(result.readings.items())]
    lines += [f"condition vin {point.vin:g} temp {point.temp:g} load {point.load:g} vout {volts:.6f}"
              for point, volts in zip(conditions, values)]
    (setup.folder / "trim.txt").write_text("\n".join(lines) + "\n")


def main(environ=None, simulate=run_ngspice):
    environ = os.environ if environ is None else environ
    try:
        setup = settings(environ)

        result, table = run_procedure(simulate, setup)

        # trimmed part over supply, temperature and load
        repeat = Point(result.code, TRIM_VIN_V, TRIM_TEMP_C, TRIM_LOAD_A)
        conditions = [Point(result.code, vin, temp, load)
                      for vin in SUPPLIES_V for temp in TEMPERATURES_C for load in LOADS_A]
        values = measure(simulate, setup, [repeat] + conditions, "conditions")
        if abs(values[0] - table[result.code]) > REPEAT_LIMIT_V:
            raise BenchError(f"code {result.code} reads {values[0]:.6f} V in the second run against "
                             f"{table[result.code]:.6f} V in the first, so the mismatch draws differ")
        record(setup, result, conditions, values[1:])
    except (BenchError, trim.TrimError) as error:
        print(f"trim bench stopped: {error}", file=sys.stderr)
        return 1

    print(f"vref_v = {setup.vref:.6f}")
    print(f"trim_code = {result.code}")
    if result.accepted:
        print(f"trim accepted at code {result.code}, reading {result.vout_v:.5f} V")
    else:
        print(f"trim rejected, {result.reason}")
    for volts in values[1:]:
        print(f"vout_v = {volts:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
