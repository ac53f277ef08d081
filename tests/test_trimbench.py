import itertools
import os
import re
import stat
from pathlib import Path

import pytest

from nelvo import trimbench
from nelvo.trimbench import BenchError, Point, deck, draw_reference, log_failures, main, parse, trim_levels

BETA_MID = 0.6 / 1.4
DBETA = 0.0018


class FakeSimulator:
    # Stands in for ngspice by acting on the alter, option and echo lines of
    # the deck, with a beta-law part behind the pins.
    def __init__(self, offset=0.0, faults=None):
        self.offset = offset
        self.faults = faults or {}
        self.runs = []
        self.points = {}

    def vout(self, vref, state):
        vin = state["vsupply"]
        code = sum(1 << bit for bit in range(5) if state[f"vtrim{bit}"] > vin / 2)
        self.points[self.runs[-1]].append((code, vin, state["temp"], state["iload"]))
        ideal = (vref + self.offset) / (BETA_MID - (code - 16) * DBETA)
        return ideal + 0.002 * (vin - 1.8) - 0.3 * (state["iload"] - 0.005) + 1e-5 * (state["temp"] - 27)

    def __call__(self, text, folder, name):
        self.runs.append(name)
        self.points[name] = []
        vref = float(re.search(r"(?m)^vreference reference 0 dc (\S+)$", text)[1])
        state = {}
        out = ["Circuit: nelvo trim bench"]
        for line in text.splitlines():
            if match := re.fullmatch(r"alter (\w+) dc=(\S+)", line):
                state[match[1]] = float(match[2])
            elif match := re.fullmatch(r"option temp=(\S+)", line):
                state["temp"] = float(match[1])
            elif match := re.fullmatch(r"echo (nelvo_point (\d+))", line):
                out.append(match[1])
                fault = self.faults.get((name, int(match[2])), 0.0)
                if fault == "drop":
                    continue
                if isinstance(fault, str):
                    out.append(f"v(vout) = {fault}")
                else:
                    out.append(f"v(vout) = {self.vout(vref, state) + fault:.10e}")
        return "\n".join(out) + "\n"


@pytest.fixture
def environ(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    return {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
            "SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_SEED": "3"}


def figures(text):
    found = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text):
        found.setdefault(name, []).append(float(value))
    return found


# reference draw

def test_reference_draw():
    draws = [draw_reference(str(seed)) for seed in range(1, 201)]
    assert all(0.582 <= vref <= 0.618 for vref in draws)
    assert min(draws) < 0.585 and max(draws) > 0.615
    assert draw_reference("7") == draw_reference("7")
    assert len(set(draws)) > 190


def test_reference_without_sample():
    assert draw_reference("") == 0.600


@pytest.mark.parametrize("seed", ["abc", "1.5", "0x3"])
def test_reference_bad_seed(seed):
    with pytest.raises(BenchError):
        draw_reference(seed)


# deck

def test_trim_levels():
    assert trim_levels(5, 1.8) == [(4, 0.0), (3, 0.0), (2, 1.8), (1, 0.0), (0, 1.8)]
    assert trim_levels(16, 1.65) == [(4, 1.65), (3, 0.0), (2, 0.0), (1, 0.0), (0, 0.0)]
    for code in (-1, 32):
        with pytest.raises(BenchError):
            trim_levels(code, 1.8)


def test_deck():
    points = [Point(16, 1.8, 27.0, 0.005), Point(3, 1.65, -20.0, 0.0005)]
    text = deck("/a/header.spice", "/a/cells.spice", 0.6012345, points)
    lines = text.splitlines()
    assert lines[0] == "nelvo trim bench"
    assert lines[1:3] == ['.include "/a/header.spice"', '.include "/a/cells.spice"']
    assert "xdut vin 0 vout vref trim4 trim3 trim2 trim1 trim0 nelvo" in lines
    for line in ("rsupply supply vin 0.1", "rreference reference vref 20k", "cload vout 0 1n",
                 "vreference reference 0 dc 0.601235", "set num_threads=1"):
        assert line in lines
    assert sum(line.endswith(" 1k") for line in lines) == 5
    assert lines.count("op") == 2 and lines.count("destroy all") == 2
    second = lines[lines.index("echo nelvo_point 0"):]
    for line in ("alter vsupply dc=1.65", "alter vtrim1 dc=1.65", "alter vtrim0 dc=1.65", "alter vtrim4 dc=0",
                 "alter iload dc=0.0005", "option temp=-20"):
        assert line in second
    assert lines[-2:] == [".endc", ".end"]


# ngspice output

GOOD = """Circuit: nelvo trim bench
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
nelvo_point 0
v(vout) = 1.4012345678e+00
nelvo_point 1
v(vout) = 1.3950000000e+00
"""


def test_parse():
    assert parse(GOOD, 2) == [1.4012345678, 1.395]


@pytest.mark.parametrize("value", ["1.40x", "nan", "", "1.4e", "*****", "1e999", "1,4"])
def test_parse_garbled(value):
    with pytest.raises(BenchError, match="garbled"):
        parse(GOOD.replace("1.3950000000e+00", value), 2)


def test_parse_missing_value():
    with pytest.raises(BenchError, match="point 1 of 2"):
        parse(GOOD.replace("v(vout) = 1.3950000000e+00\n", ""), 2)


def test_parse_missing_point():
    with pytest.raises(BenchError, match="point 2 of 3"):
        parse(GOOD, 3)


def test_parse_stray_value():
    with pytest.raises(BenchError, match="outside a point"):
        parse(GOOD + "v(vout) = 1.4e+00\n", 2)


def test_parse_repeated_point():
    with pytest.raises(BenchError, match="twice"):
        parse(GOOD + "nelvo_point 1\nv(vout) = 1.4e+00\n", 2)


@pytest.mark.parametrize("line", [
    "DC solution failed -",
    "Note: Transient op started",
    "Warning: source stepping failed",
    "op simulation(s) aborted",
    "Warning from checkvalid: vector vout is not available or has zero length.",
    "Error: Could not find include file cells.spice",
    "doAnalyses: OP:  Timestep too small; trouble with node \"c\"",
])
def test_log_failure(line):
    assert log_failures(GOOD + line + "\n") == [line]


def test_log_clean():
    notes = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
             "Note: Starting true gmin stepping\noption SCALE: Scale is set to 1e-06 for instance and model parameters\n")
    assert log_failures(GOOD + notes) == []


# ngspice runs

def fake_ngspice(folder, script):
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text("#!/bin/sh\n" + script)
    program.chmod(program.stat().st_mode | stat.S_IEXEC)


def test_run_ngspice(tmp_path, monkeypatch):
    fake_ngspice(tmp_path / "bin", f"cat <<'EOF'\n{GOOD}EOF\n")
    monkeypatch.setenv("PATH", f"{tmp_path / 'bin'}{os.pathsep}{os.environ['PATH']}")
    assert parse(trimbench.run_ngspice("deck\n", tmp_path, "codes"), 2) == [1.4012345678, 1.395]
    assert (tmp_path / "codes.sp").read_text() == "deck\n"
    assert (tmp_path / "codes.log").read_text() == GOOD


@pytest.mark.parametrize("script", [
    f"cat <<'EOF'\n{GOOD}EOF\nexit 1\n",
    f"cat <<'EOF'\n{GOOD}EOF\necho 'Note: Transient op started' >&2\n",
])
def test_run_ngspice_failed(tmp_path, monkeypatch, script):
    fake_ngspice(tmp_path / "bin", script)
    monkeypatch.setenv("PATH", f"{tmp_path / 'bin'}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(BenchError):
        trimbench.run_ngspice("deck\n", tmp_path, "codes")


def test_run_without_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(BenchError, match="not on PATH"):
        trimbench.run_ngspice("deck\n", tmp_path, "codes")


# whole bench

def test_main(environ, capsys):
    simulator = FakeSimulator()
    assert main(environ, simulator) == 0
    found = figures(capsys.readouterr().out)
    vref = draw_reference("3")
    expected = min(range(32), key=lambda code: abs(vref / (BETA_MID - (code - 16) * DBETA) - 1.4))
    assert found["vref_v"] == [vref]
    assert found["trim_code"] == [expected]
    assert len(found["vout_v"]) == 18
    assert all(abs(volts - 1.4) < 0.006 for volts in found["vout_v"])
    assert simulator.runs[0] == "codes1" and simulator.runs[-1] == "conditions"
    assert simulator.points["codes1"] == [(16, 1.8, 27.0, 0.005), (17, 1.8, 27.0, 0.005)]
    read = [point for name in simulator.runs[:-1] for point in simulator.points[name]]
    assert all(point[1:] == (1.8, 27.0, 0.005) for point in read)
    assert len(read) == len({point[0] for point in read})
    assert {expected - 1, expected, expected + 1} <= {point[0] for point in read}
    assert len(read) < 12
    repeat, *conditions = simulator.points["conditions"]
    assert repeat == (expected, 1.8, 27.0, 0.005)
    assert sorted(conditions) == sorted(itertools.product([expected], (1.65, 1.8, 1.95), (-20.0, 27.0, 85.0), (0.0005, 0.01)))
    record = (Path(environ["SIGNOFF_DIR"]) / "trim.txt").read_text()
    assert f"result code {expected} accepted True" in record


def test_main_rejected(environ, capsys):
    assert main(environ, FakeSimulator(offset=0.08)) == 0
    out = capsys.readouterr().out
    assert "trim rejected, code clipped at 0" in out
    found = figures(out)
    assert found["trim_code"] == [0]
    assert len(found["vout_v"]) == 18


@pytest.mark.parametrize("fault", [
    ("codes1", 0, "1.40x"),
    ("codes1", 1, "drop"),
    ("codes2", 2, "nan"),
    ("conditions", 5, "nan"),
    ("conditions", 18, "drop"),
    ("conditions", 0, 2e-4),
    ("codes1", 0, -1.0),
])
def test_main_failed(environ, capsys, fault):
    name, index, value = fault
    assert main(environ, FakeSimulator(faults={(name, index): value})) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "trim bench stopped" in captured.err


def test_main_runs_bounded(environ, capsys, monkeypatch):
    # a procedure that keeps asking for codes no run has read stops the bench
    monkeypatch.setattr(trimbench, "ROUNDS", 1)
    assert main(environ, FakeSimulator()) == 1
    assert "after 1 runs" in capsys.readouterr().err


def test_main_repeat_within_limit(environ, capsys):
    assert main(environ, FakeSimulator(faults={("conditions", 0): 5e-5})) == 0


@pytest.mark.parametrize("change", [
    {"SIGNOFF_SEED": None},
    {"SIGNOFF_HEADER": None},
    {"SIGNOFF_NETLIST": "/nonexistent/cells.spice"},
    {"SIGNOFF_HEADER": ""},
    {"SIGNOFF_DIR": ""},
])
def test_main_settings(environ, capsys, change):
    for name, value in change.items():
        if value is None:
            del environ[name]
        else:
            environ[name] = value
    simulator = FakeSimulator()
    assert main(environ, simulator) == 1
    assert simulator.runs == []
    assert capsys.readouterr().out == ""
