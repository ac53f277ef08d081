"""Harness of the command benches: settings, decks, ngspice runs, figures.

The trim, model and yield benches simulate the regulator through the netlist
that signoff hands them, with the common sources of every bench
(benches/sources.sp), and read one output voltage for each operating point.
"""

import math
import os
import re
import selectors
import shutil
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ROOT / "benches" / "sources.sp"

# the levels above the leaf cells, which the sign-off netlist leaves out
UPPER_CELLS = (ROOT / "cells" / "nelvo_core.spice", ROOT / "cells" / "nelvo.spice")

REFERENCE_V = 0.600
LOAD_CAP = "1n"
CODES = range(0, 32)
TRIM_BITS = (4, 3, 2, 1, 0)

NGSPICE_MINUTES = 20
MARKER = "nelvo_point"
BATCH_END = "nelvo_batch_end"

_MARK_LINE = re.compile(rf"{MARKER} (\d+)")
_VALUE_LINE = re.compile(r"(?:v\(vout\)|vout_read\d+)\s*=\s*(\S*)")
_FIGURE_LINE = re.compile(r"([a-z_][a-z0-9_]*)\s*=\s*(\S+)")
_NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
_FAILURE = re.compile(
    r"\berror\b|aborted|transient op|source stepping failed|timestep too small|dc solution failed|"
    r"not available|singular|no such|undefined|unable to open|can't open|could not|checkvalid",
    re.IGNORECASE)


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class Setup:
    header: Path
    netlist: Path
    upper: tuple
    folder: Path
    seed: str
    corner: str
    vdd: float
    temp: float


@dataclass(frozen=True)
class Point:
    code: int
    vin: float
    temp: float
    load: float
    vref: float = REFERENCE_V
    ret: int = 0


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
    for path in UPPER_CELLS + (SOURCES,):
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    if not environ["SIGNOFF_DIR"]:
        raise BenchError("SIGNOFF_DIR is empty")
    folder = Path(environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return Setup(files[0], files[1], UPPER_CELLS, folder, environ["SIGNOFF_SEED"],
                 environ.get("SIGNOFF_CORNER", ""), _number(environ, "SIGNOFF_VDD", 1.8),
                 _number(environ, "SIGNOFF_TEMP", 27.0))


def _number(environ, name, default):
    text = environ.get(name, "")
    if text == "":
        return default
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{name} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"{name} {text!r} is not a number")
    return value


def trim_gains(code):
    if code not in CODES:
        raise BenchError(f"trim code {code} is outside {CODES.start} to {CODES.stop - 1}")
    return [(bit, code >> bit & 1) for bit in TRIM_BITS]


def netlist(setup, title, load="dc 0.5m", header=None):
    """The regulator with the common sources, the tile's 1 nF and a current load."""
    return [
        title,
        f'.include "{header or setup.header}"',
        f'.include "{setup.netlist}"',
        *(f'.include "{path}"' for path in setup.upper),
        f'.include "{SOURCES}"',
        "",
        "xdut vin 0 vout vref t4 t3 t2 t1 t0 ret nelvo",
        f"CL vout 0 {LOAD_CAP}",
        f"IL vout 0 {load}",
        "",
        "* the direct iteration from zero never converges in this circuit, so every op",
        "* starts with gmin stepping; klu solves these decks about a tenth faster",
        ".options noopiter klu",
        "",
    ]


def op_lines(points):
    """Control lines that read v(vout) at each point, one marker before each.

    Every point clears the plots first, so a failed op prints no value rather
    than the one before it.
    """
    lines = []
    for index, point in enumerate(points):
        lines.append(f"alter VS dc={point.vin:g}")
        lines.append(f"alter VR dc={point.vref:.6f}")
        lines += [f"alter @et{bit}[gain]={gain}" for bit, gain in trim_gains(point.code)]
        lines += [
            f"alter IL dc={point.load:g}",
            f"option temp={point.temp:g}",
            "destroy all",
            "op",
            f"echo {MARKER} {index}",
            "print v(vout)",
        ]
    return lines


# A ramp run holds the code, reference and temperature of its points and moves
# supply and load from one point to the next in a transient: every plateau
# starts from the solution before it, where a new op would need gmin stepping.
# Plateaus of 40 us read within 6 uV of the op on one sample at sf_cold, -20
# and 85 C; at 50 us, 42 samples at the five corners agree to 0.02 mV as printed.
# The active plateaus are 40 us to hold CI's CPU budget; a retention plateau
# follows a step that the low-power loop settles slowly, so it keeps 50 us.
RAMP_S = 10e-6
PLATEAU_S = 40e-6
RETENTION_PLATEAU_S = 50e-6
STEP_S = 1e-6
# the first plateau in retention holds the entry, which the slow low-power loop ends
ENTRY_S = 100e-6


def ramp_schedule(points):
    """Corner times of a ramp run over points and the time each point is read."""
    times, reads = [], []
    t = 0.0
    for index, point in enumerate(points):
        if index:
            t += RAMP_S
        times.append(t)
        entry = point.ret and (index == 0 or not points[index - 1].ret)
        if entry:
            t += ENTRY_S
        else:
            t += RETENTION_PLATEAU_S if point.ret else PLATEAU_S
        times.append(t)
        reads.append(t)
    return times, reads


def ramp_lines(points, first=0):
    """Control lines of one ramp run over points that share code, reference and temperature.

    The points are taken in the order given, so the caller orders them to
    change one of supply and load at a time. Each point is read at the end
    of its plateau and printed under its marker.
    """
    head = points[0]
    if any((p.code, p.vref, p.temp) != (head.code, head.vref, head.temp) for p in points):
        raise BenchError("the points of a ramp run differ in code, reference or temperature")
    times, reads = ramp_schedule(points)
    twice = [point for point in points for _ in range(2)]
    supply = [point.vin for point in twice]
    load = [point.load for point in twice]
    mode = [point.ret for point in twice]
    stop = reads[-1] + 2 * STEP_S

    def pwl(values):
        return " ".join(f"{time:.9g} {value:g}" for time, value in zip(times, values))

    lines = [f"alter VR dc={head.vref:.6f}"]
    lines += [f"alter @et{bit}[gain]={gain}" for bit, gain in trim_gains(head.code)]
    lines += [
        f"option temp={head.temp:g}",
        f"alter @vs[pwl] = [ {pwl(supply)} ]",
        f"alter @il[pwl] = [ {pwl(load)} ]",
        f"alter @vretc[pwl] = [ {pwl(mode)} ]",
        "destroy all",
        f"tran {STEP_S:g} {stop:.9g} 0 {STEP_S:g}",
    ]
    # each read has its own names, so a failed measure leaves no value to print
    for index, read in enumerate(reads):
        number = first + index
        lines += [
            f"meas tran level{number} find v(vout) at={read:.9g}",
            f"let vout_read{number} = level{number}",
            f"echo {MARKER} {number}",
            f"print vout_read{number}",
        ]
    return lines


def ramp_deck(setup, title, groups, header=None, after=None, saved="vout"):
    """One run of ramps; after(index), if given, adds lines behind each group's transient."""
    control, first = [], 0
    for index, group in enumerate(groups):
        control += ramp_lines(group, first)
        if after is not None:
            control += after(index)
        first += len(group)
    return control_deck(setup, title, control, header, saved)


def control_deck(setup, title, control, header=None, saved="vout", extra=()):
    """The regulator's netlist, any extra netlist lines, and one control block of the given lines."""
    lines = netlist(setup, title, header=header) + list(extra)
    lines += [".control", "set num_threads=1", "set numdgt=10", f"save {saved}"]
    lines += control
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def op_deck(setup, title, points, header=None):
    return control_deck(setup, title, op_lines(points), header)


def parse_points(text, count):
    """v(vout) of each marked point; a missing, repeated or garbled value is an error."""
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
            values[current] = _finite(value[1], f"v(vout) at point {current}", line)
            current = None
    missing = [index for index in range(count) if values.get(index) is None]
    if missing:
        raise BenchError(f"no v(vout) for point {', '.join(map(str, missing))} of {count}")
    return [values[index] for index in range(count)]


def parse_figures(text, names):
    """The last value printed as 'name = number' for each name; every name must be there."""
    found = {}
    for line in text.splitlines():
        match = _FIGURE_LINE.fullmatch(line.strip())
        if match and match[1] in names:
            found[match[1]] = _finite(match[2], match[1], line)
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"ngspice printed no {', '.join(missing)}")
    return found


def _finite(text, what, line):
    if not _NUMBER.fullmatch(text) or not math.isfinite(float(text)):
        raise BenchError(f"garbled {what}: {line.strip()!r}")
    return float(text)


def log_failures(text):
    return [line.strip() for line in text.splitlines() if _FAILURE.search(line)]


def run_ngspice(text, folder, name):
    """Run one deck in the folder; its log is kept beside it."""
    program = shutil.which("ngspice")
    if program is None:
        raise BenchError("ngspice is not on PATH")
    path = Path(folder) / f"{name}.sp"
    path.write_text(text)
    try:
        done = subprocess.run([program, "-b", path.name], cwd=folder, capture_output=True, text=True,
                              errors="replace", timeout=NGSPICE_MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice run {name} took over {NGSPICE_MINUTES} minutes") from None
    (Path(folder) / f"{name}.log").write_text(done.stdout)
    (Path(folder) / f"{name}.err").write_text(done.stderr)
    failures = log_failures(done.stdout + "\n" + done.stderr)
    if failures:
        raise BenchError(f"ngspice run {name} failed: {failures[0]} (see {Path(folder) / name}.log and .err)")
    if done.returncode != 0:
        raise BenchError(f"ngspice run {name} exited with code {done.returncode} (see {Path(folder) / name}.err)")
    return done.stdout


class Session:
    """One ngspice process in pipe mode that keeps its circuit between runs.

    Called like run_ngspice, with whole decks: the first deck's netlist is
    read once, and every later deck must carry the same netlist, so that all
    runs share one parse and one draw of the kit's mismatch. Only the control
    lines of each deck are sent; each run's lines and transcript are kept as
    name.sp and name.log in the folder.
    """

    def __init__(self):
        self.process = None
        self.netlist = None
        self.folder = None
        self.pending = b""
        self.runs = 0

    def __call__(self, text, folder, name):
        netlist, control = _split_deck(text)
        folder = Path(folder)
        if self.process is None:
            self._start(netlist, folder)
        elif netlist != self.netlist or folder != self.folder:
            raise BenchError(f"run {name} changes the netlist or folder of its ngspice session")
        self.runs += 1
        end = f"{BATCH_END} {self.runs}"
        (folder / f"{name}.sp").write_text("\n".join(control) + "\n")
        transcript = self._send(control + [f"echo {end}"], end, name)
        (folder / f"{name}.log").write_text(transcript)
        failures = log_failures(transcript)
        if failures:
            raise BenchError(f"ngspice run {name} failed: {failures[0]} (see {folder / name}.log)")
        return transcript

    def _start(self, netlist, folder):
        program = shutil.which("ngspice")
        if program is None:
            raise BenchError("ngspice is not on PATH")
        self.netlist, self.folder = netlist, folder
        (folder / "session.sp").write_text("\n".join(netlist + [".end", ""]))
        # stderr joins stdout, so that notes such as a transient op fall in the
        # transcript of the run that caused them
        self.process = subprocess.Popen([program, "-p", "session.sp"], cwd=folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        os.set_blocking(self.process.stdout.fileno(), False)
        self.pending = b""

    def _send(self, lines, end, name):
        try:
            self.process.stdin.write(("\n".join(lines) + "\n").encode())
            self.process.stdin.flush()
        except (BrokenPipeError, OSError):
            raise BenchError(f"ngspice ended before run {name}: {self._rest()}") from None
        deadline = time.monotonic() + NGSPICE_MINUTES * 60
        chunks = []
        with selectors.DefaultSelector() as selector:
            selector.register(self.process.stdout, selectors.EVENT_READ)
            while True:
                lines = self.pending.split(b"\n")
                self.pending = lines.pop()
                for line in lines:
                    text = line.decode(errors="replace")
                    chunks.append(text)
                    if text.strip() == end:
                        return "\n".join(chunks) + "\n"
                left = deadline - time.monotonic()
                if left <= 0:
                    self.close()
                    raise BenchError(f"ngspice run {name} took over {NGSPICE_MINUTES} minutes")
                if not selector.select(timeout=left):
                    continue
                data = self.process.stdout.read()
                if data is None:
                    continue
                if not data:
                    code = self.process.wait()
                    raise BenchError(f"ngspice ended with code {code} during run {name}: "
                                     f"{' '.join(chunks[-3:]) or 'no output'}")
                self.pending += data

    def _rest(self):
        try:
            data = self.process.stdout.read() or b""
        except OSError:
            data = b""
        return data.decode(errors="replace").strip()[-300:] or "no output"

    def close(self):
        if self.process is None:
            return
        try:
            if self.process.poll() is None:
                self.process.stdin.write(b"quit\n")
                self.process.stdin.close()
                self.process.wait(timeout=30)
        except (OSError, subprocess.TimeoutExpired):
            self.process.kill()
            self.process.wait()
        self.process = None

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()
        return False


def _split_deck(text):
    """The netlist lines and the control lines of a deck with one control block."""
    lines = text.splitlines()
    try:
        start = lines.index(".control")
        stop = lines.index(".endc")
    except ValueError:
        raise BenchError("a session deck needs one .control block") from None
    if stop < start or lines[stop + 1:] not in ([".end"], [".end", ""]):
        raise BenchError("a session deck ends with its control block and .end")
    return lines[:start], lines[start + 1:stop]


def measure(simulate, setup, points, name, title="nelvo operating points", header=None):
    """v(vout) at each point, from one ngspice run."""
    text = simulate(op_deck(setup, title, points, header), setup.folder, name)
    return parse_points(text, len(points))
