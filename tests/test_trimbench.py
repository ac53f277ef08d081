import itertools
import os
import re
import stat
from pathlib import Path

import pytest

from nelvo import trimbench
from nelvo.harness import BenchError
from nelvo.trimbench import draw_reference, main

BETA_MID = 0.6 / 1.4
DBETA = 0.0018


class FakeSimulator:
    # Stands in for ngspice by acting on the alter, option, meas and echo
    # lines of the deck, with a beta-law part behind the pins. A measure in a
    # ramp run sets supply and load to their values at its time.
    def __init__(self, offset=0.0, faults=None, clamp=0.25):
        self.offset = offset
        self.clamp = clamp
        self.faults = faults or {}
        self.runs = []
        self.points = {}

    def vout(self, state):
        vin = state["VS"]
        code = sum(1 << bit for bit in range(5) if state[f"et{bit}"] == 1)
        retention = state.get("RET", 0)
        point = (code, vin, state["temp"], state["IL"])
        self.points[self.runs[-1]].append(point + (1,) if retention else point)
        ideal = (state["VR"] + self.offset) / (BETA_MID - (code - 16) * DBETA)
        if retention:
            ideal *= 435 / 553
        return ideal + 0.002 * (vin - 1.8) - 0.3 * (state["IL"] - 0.005) + 1e-5 * (state["temp"] - 27)

    @staticmethod
    def at(pwl, time):
        # the value at the last corner at or before the time
        return [value for corner, value in pwl if corner <= time + 1e-12][-1]

    def __call__(self, text, folder, name):
        self.runs.append(name)
        self.points[name] = []
        state = {}
        out = ["Circuit: nelvo trim bench"]
        for line in text.splitlines():
            if match := re.fullmatch(r"alter (\w+) dc=(\S+)", line):
                state[match[1]] = float(match[2])
            elif match := re.fullmatch(r"alter @(et\d)\[gain\]=(\S+)", line):
                state[match[1]] = float(match[2])
            elif match := re.fullmatch(r"option temp=(\S+)", line):
                state["temp"] = float(match[1])
            elif match := re.fullmatch(r"alter @(vs|il|vretc)\[pwl\] = \[ (.*) \]", line):
                numbers = [float(x) for x in match[2].split()]
                state[match[1] + "_pwl"] = list(zip(numbers[0::2], numbers[1::2]))
            elif match := re.fullmatch(r"meas tran level\d+ find v\(vout\) at=(\S+)", line):
                time = float(match[1])
                state["VS"] = self.at(state["vs_pwl"], time)
                state["IL"] = self.at(state["il_pwl"], time)
                state["RET"] = self.at(state["vretc_pwl"], time)
            elif match := re.fullmatch(r"echo (nelvo_point (\d+))", line):
                out.append(match[1])
                fault = self.faults.get((name, int(match[2])), 0.0)
                if fault == "drop":
                    continue
                if isinstance(fault, str):
                    out.append(f"v(vout) = {fault}")
                else:
                    out.append(f"v(vout) = {self.vout(state) + fault:.10e}")
            elif match := re.fullmatch(r"print (clamp_read(\d+))", line):
                fault = self.faults.get((name, f"clamp{match[2]}"), None)
                if fault == "drop":
                    continue
                value = fault if isinstance(fault, str) else f"{self.clamp + int(match[2]):.10e}"
                out.append(f"{match[1]} = {value}")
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
    assert len(found["ret_vout_v"]) == 4
    assert all(abs(volts - 1.4 * 435 / 553) < 0.006 for volts in found["ret_vout_v"])
    assert found["clamp_ua"] == [0.25, 1.25, 2.25]
    assert simulator.runs[0] == "codes1" and simulator.runs[-1] == "conditions"
    assert simulator.points["codes1"] == [(16, 1.8, 27.0, 0.005), (17, 1.8, 27.0, 0.005)]
    read = [point for name in simulator.runs[:-1] for point in simulator.points[name]]
    assert all(point[1:] == (1.8, 27.0, 0.005) for point in read)
    assert len(read) == len({point[0] for point in read})
    assert {expected - 1, expected, expected + 1} <= {point[0] for point in read}
    assert len(read) < 8
    conditions = simulator.points["conditions"]
    active = [point for point in conditions if len(point) == 4 and point[3] in (0.0005, 0.01)]
    assert sorted(active) == sorted(itertools.product([expected], (1.65, 1.8, 1.95), (-20.0, 27.0, 85.0), (0.0005, 0.01)))
    retained = [point for point in conditions if len(point) == 5]
    assert sorted(retained) == sorted(point + (1,) for point in itertools.product([expected], (1.95,), (-20.0, 85.0), (0.0, 0.001)))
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
    ("conditions", 17, "drop"),
    ("codes1", 0, -1.0),
    ("conditions", "clamp1", "drop"),
    ("conditions", "clamp2", "nan"),
    ("conditions", "clamp0", "0.2u"),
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


# clamp current

def test_clamp_lines_scale_to_microamperes():
    lines = trimbench.clamp_lines(2, 3.5e-4)
    assert lines[0] == f"meas tran clamp_peak2 max {trimbench.CLAMP_CURRENT} from=0 to=0.00035"
    assert lines[1] == "let clamp_read2 = clamp_peak2*1e6"


def test_parse_clamp_order():
    text = "clamp_read1 = 3.0\nv(vout) = 1.4\nclamp_read0 = 0.5\n"
    assert trimbench.parse_clamp(text, 2) == [0.5, 3.0]


@pytest.mark.parametrize("text", [
    "clamp_read0 = 0.5\n",
    "clamp_read0 = 0.5\nclamp_read0 = 0.6\nclamp_read1 = 1\n",
    "clamp_read0 = 0.5\nclamp_read2 = 1\n",
    "clamp_read0 = 0.5\nclamp_read1 = inf\n",
    "clamp_read0 = 0,5\nclamp_read1 = 1\n",
])
def test_parse_clamp_bad(text):
    with pytest.raises(BenchError):
        trimbench.parse_clamp(text, 2)
