import re
import shutil
import subprocess
from dataclasses import fields, replace
from pathlib import Path

import numpy as np
import pytest

from nelvo import harness, model, modelbench
from nelvo.harness import BenchError, Point
from nelvo.model import ModelParameters, Reading

# parameters as the fit gives them at sf_cold and at fs_hot, the second with both rails
COLD = ModelParameters(vos=-1.0933e-4, line=1.942e-3, tc1=5.4006e-6, tc2=-1.4159e-8, rload=0.03978,
                       drive0=1.12955, drive_log=-0.018085, drive_load=16.455, drive_vsd=-0.052275,
                       drive_vsd_log=0.01206, drive_temp=-3.0676e-3, drive_temp_log=1.44e-5, drive_line=-0.086321,
                       kpass=0.52944, rail_top=0.0, rail_bottom=0.16427, rail_width=0.0425, gate_gain=2.27)
HOT = ModelParameters(vos=-2.7039e-4, line=-1.976e-4, tc1=-5.1498e-6, tc2=-7.6345e-8, rload=-0.018372,
                      drive0=0.5229, drive_log=-0.060914, drive_load=14.711, drive_vsd=-0.18359,
                      drive_vsd_log=0.096267, drive_temp=-3.3946e-3, drive_temp_log=1.6449e-4, drive_line=0.019024,
                      kpass=0.19662, rail_top=0.66884, rail_bottom=2.0285, rail_width=0.0475, gate_gain=0.904)

# undershoot of the fake model step at gate_gain 1
UNIT_UNDERSHOOT_MV = 100.0


def level(parameters, point, vout):
    supply = point.vin - model.SUPPLY_OHM * point.load
    return supply - model.drive(parameters, [point.vin], [point.temp], [point.load], [vout])[0]


def synthetic(parameters, points):
    vouts = model.predict(parameters, points)
    return [Reading(point, vout, level(parameters, point, vout)) for point, vout in zip(points, vouts)]


class FakeSimulator:
    # Stands in for ngspice: the transistor decks answer with a part that
    # follows the model's own equations, the model decks with the parameters
    # of their instance line, and the step decks with a fixed undershoot.
    def __init__(self, parameters=HOT, undershoot_mv=80.0, faults=None, fail=None):
        self.parameters = parameters
        self.undershoot_mv = undershoot_mv
        self.faults = faults or {}
        self.fail = fail
        self.runs = []

    def __call__(self, text, folder, name):
        self.runs.append(name)
        if self.fail == name:
            raise BenchError(f"ngspice run {name} failed: Error: singular matrix")
        if "tran " in text:
            return self.step(text, name)
        return self.points(text, name)

    def instance(self, text):
        line = next(line for line in text.splitlines() if line.startswith("Nxdut "))
        values = dict(re.findall(r"(\w+)=(\S+)", line))
        return ModelParameters(**{field.name: float(values[field.name]) for field in fields(ModelParameters)})

    def step(self, text, name):
        if "pre_osdi" in text:
            undershoot = UNIT_UNDERSHOOT_MV / self.instance(text).gate_gain
        else:
            undershoot = self.undershoot_mv
        out = [f"undershoot_mv = {undershoot:.6f}", "settle_mv = 0.05"]
        if self.faults.get((name, "step")) == "drop":
            out = out[1:]
        return "\n".join(out) + "\n"

    def points(self, text, name):
        parameters = self.instance(text) if "pre_osdi" in text else self.parameters
        state = {}
        marked = []
        for line in text.splitlines():
            if match := re.fullmatch(r"alter (\w+) dc=(\S+)", line):
                state[match[1]] = float(match[2])
            elif match := re.fullmatch(r"alter @et(\d)\[gain\]=(\S+)", line):
                state[f"bit{match[1]}"] = int(float(match[2]))
            elif match := re.fullmatch(r"option temp=(\S+)", line):
                state["temp"] = float(match[1])
            elif match := re.fullmatch(rf"echo ({harness.MARKER} (\d+))", line):
                code = sum(state[f"bit{bit}"] << bit for bit in range(5))
                point = Point(code, state["VS"], state["temp"], state["IL"], state["VR"], int(state.get("VRETC", 0)))
                marked.append((match[1], int(match[2]), point))
        vouts = model.predict(parameters, [point for _, _, point in marked]) if marked else []
        out = ["Circuit: fake"]
        for (mark, index, point), vout in zip(marked, vouts):
            out.append(mark)
            fault = self.faults.get((name, index))
            if fault != "drop":
                out.append(f"v(vout) = {fault if isinstance(fault, str) else f'{vout:.10e}'}")
            if "pre_osdi" not in text and fault != "drop level":
                out.append(f"v({model.LEVEL_NET}) = {level(parameters, point, vout):.10e}")
        return "\n".join(out) + "\n"


@pytest.fixture
def osdi(tmp_path, monkeypatch):
    path = tmp_path / "nelvo.osdi"
    path.write_bytes(b"\0")
    monkeypatch.setattr(model, "OSDI", path)
    return path


@pytest.fixture
def environ(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    return {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path / "run"),
            "SIGNOFF_SEED": "", "SIGNOFF_VDD": "1.95", "SIGNOFF_TEMP": "85"}


@pytest.fixture
def setup(tmp_path):
    return harness.Setup(Path("/a/header.spice"), Path("/a/cells.spice"), harness.UPPER_CELLS, tmp_path,
                         "", "tt", 1.8, 27.0)


def figures(text):
    found = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text):
        found.setdefault(name, []).append(float(value))
    return found


# points

@pytest.mark.parametrize("vdd, temp, count", [(1.8, 27.0, 75), (1.65, -20.0, 76), (1.95, 85.0, 76)])
def test_fit_points(vdd, temp, count):
    points = model.fit_points(vdd, temp)
    assert len(points) == count
    for load in model.LOADS_A:
        assert [point.code for point in points if (point.vin, point.temp, point.load) == (vdd, temp, load)] \
            == list(range(32))
    assert {point.vin for point in points if point.code == 16} >= set(model.SUPPLIES_V)
    assert {point.temp for point in points if point.code == 16} == set(model.TEMPERATURES_C)
    assert Point(31, 1.55, temp, 0.010) in points and Point(31, 1.60, temp, 0.010) in points
    assert Point(16, 1.80, 27.0, 0.005) in points
    assert all(point.vref == harness.REFERENCE_V for point in points)
    assert not any(point.ret for point in points)


def test_retention_points():
    points = model.retention_points()
    assert [point.code for point in points] == [0, 16, 31]
    assert all((point.vin, point.temp, point.load, point.ret) == (1.80, 27.0, 0.001, 1) for point in points)


# retention

def test_beta_retention():
    codes = np.arange(32)
    assert model.beta(16, 1) == pytest.approx(237 / 435)
    assert np.allclose(model.beta(codes, 1), model.beta(codes) * 553 / 435, rtol=1e-15)
    assert (model.beta(codes, 0) == model.beta(codes)).all()


@pytest.mark.parametrize("parameters", [ModelParameters(), COLD], ids=["plain", "cold"])
def test_predict_retention(parameters):
    # the input error of these parts hardly moves between the two outputs, so the
    # range ratio holds within a few tenths of a millivolt
    active = [Point(code, 1.8, 27.0, 0.001) for code in (0, 16, 31)]
    held = [replace(point, ret=1) for point in active]
    ratio = model.predict(parameters, held) / model.predict(parameters, active)
    assert ratio == pytest.approx(np.full(3, 435 / 553), abs=3e-4)
    if parameters == ModelParameters():
        assert model.predict(parameters, held)[1] == pytest.approx(0.6 * 435 / 237, abs=1e-5)


def test_fit_retention_offset():
    # a part whose retention output stands 2 mV above the model at midscale
    held = [Point(code, 1.8, 27.0, 0.001, ret=1) for code in (0, 16, 31)]
    plain = model.predict(ModelParameters(), held)
    readings = [model.Reading(point, volts + 0.002, 1.2) for point, volts in zip(held, plain)]
    fitted = model.fit_retention(ModelParameters(), readings)
    assert fitted.vos_ret == pytest.approx(0.002 * 237 / 435, rel=1e-6)
    assert model.predict(fitted, held)[1] == pytest.approx(readings[1].vout_v, abs=1e-9)
    active = [replace(point, ret=0) for point in held]
    assert (model.predict(fitted, active) == model.predict(ModelParameters(), active)).all()


def test_fit_retention_needs_midscale():
    held = [Point(code, 1.8, 27.0, 0.001, ret=1) for code in (0, 31)]
    readings = [model.Reading(point, 1.1, 1.2) for point in held]
    with pytest.raises(BenchError):
        model.fit_retention(ModelParameters(), readings)


# fit

@pytest.mark.parametrize("parameters, vdd, temp", [(COLD, 1.65, -20.0), (HOT, 1.95, 85.0)])
def test_fit_recovers(parameters, vdd, temp):
    points = model.fit_points(vdd, temp)
    fitted = model.fit(synthetic(parameters, points))
    for field in fields(ModelParameters):
        expected = getattr(parameters, field.name)
        if field.name != "gate_gain":
            assert getattr(fitted, field.name) == pytest.approx(expected, rel=1e-4, abs=1e-9), field.name
    assert fitted.gate_gain == ModelParameters().gate_gain
    assert np.abs(model.predict(fitted, points) - model.predict(parameters, points)).max() < 1e-7


def test_fit_rails_matter():
    # the hot part's top rail lifts code 0 at light load by over 10 mV
    point = Point(0, 1.95, 85.0, 0.0005)
    light = model.predict(HOT, [point])[0]
    plain = model.predict(replace(HOT, rail_top=0.0), [point])[0]
    assert 0.010 < light - plain < 0.020

    # the cold part's bottom rail costs code 31 over 10 mV at 10 mA and sets its dropout
    ideal = 0.6 / model.beta(31)
    near, deep = model.predict(COLD, [Point(31, 1.65, -20.0, 0.010), Point(31, 1.50, -20.0, 0.010)])
    assert 0.010 < ideal - near < 0.025
    assert deep < 1.30


def test_fit_rejects_few_or_bad_readings():
    points = model.fit_points(1.8, 27.0)
    readings = synthetic(HOT, points)
    with pytest.raises(BenchError, match="too few"):
        model.fit(readings[:10])
    with pytest.raises(BenchError, match="not a number"):
        model.fit(readings[:-1] + [replace(readings[-1], vout_v=float("nan"))])
    flat = [replace(reading, level_v=1.0) for reading in readings]
    with pytest.raises(BenchError):
        model.fit(flat)


def test_parameters_written(tmp_path):
    path = HOT.write(tmp_path)
    assert path.parent == tmp_path
    lines = path.read_text().splitlines()
    assert len(lines) == len(fields(ModelParameters))
    assert lines[0] == f"vos {HOT.vos:.9g}"


# decks

def test_load_lines(osdi):
    lines = model.load_lines()
    assert lines[:3] == [".control", f"pre_osdi {osdi}", ".endc"]
    assert lines[3].startswith(f".model {model.CARD} nelvo ladder_units=553 midscale_units=237")


def test_load_lines_without_osdi(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "OSDI", tmp_path / "missing.osdi")
    with pytest.raises(BenchError, match="make model"):
        model.load_lines()


def test_instance_line():
    nodes = ["vin", "0", "out7", "ref7", "t4", "t3", "t2", "t1", "t0", "ret7"]
    line = model.instance_line("part7", nodes, HOT, vos=0.0123)
    words = line.split()
    assert words[:12] == ["Npart7", *nodes, model.CARD]
    assert "vos=0.0123" in words and f"kpass={HOT.kpass:.9g}" in words
    assert len(words) == 12 + len(fields(ModelParameters))
    with pytest.raises(BenchError, match="no model parameter"):
        model.instance_line("part7", nodes, HOT, vref=0.6)
    with pytest.raises(BenchError, match="10 ports"):
        model.instance_line("part7", nodes[:9], HOT)


def test_transistor_deck(setup):
    points = [Point(16, 1.8, 27.0, 0.005), Point(3, 1.65, -20.0, 0.0005)]
    lines = model.transistor_deck(setup, points).splitlines()
    assert lines.count(f"print v(vout) v({model.LEVEL_NET})") == 2
    assert ".options noopiter klu" in lines and "xdut vin 0 vout vref t4 t3 t2 t1 t0 ret nelvo" in lines
    assert "alter VRETC dc=1" not in lines
    assert not any("retention_state" in line for line in lines)


def test_transistor_deck_retention(setup):
    lines = model.transistor_deck(setup, model.retention_points()).splitlines()
    assert f'.include "{model.RETENTION_STATE}"' in lines
    assert lines.index(f'.include "{model.RETENTION_STATE}"') < lines.index(".control")
    assert lines.count("alter VRETC dc=1") == 1
    assert lines.index("alter VRETC dc=1") < lines.index("op")
    assert lines.count(f"print v(vout) v({model.LEVEL_NET})") == 3
    assert model.RETENTION_STATE.is_file()


def test_decks_hold_one_range(setup, osdi):
    mixed = [Point(16, 1.8, 27.0, 0.001), Point(16, 1.8, 27.0, 0.001, ret=1)]
    with pytest.raises(BenchError, match="share RET"):
        model.transistor_deck(setup, mixed)
    with pytest.raises(BenchError, match="share RET"):
        model.model_deck(setup, HOT, mixed)


def test_model_deck(setup, osdi):
    lines = model.model_deck(setup, HOT, [Point(16, 1.8, 27.0, 0.005)]).splitlines()
    assert f'.include "{harness.SOURCES}"' in lines and f"pre_osdi {osdi}" in lines
    assert ".param vdd=1.8" in lines and "CL vout 0 1n" in lines
    assert any(line.startswith(f"Nxdut vin 0 vout vref t4 t3 t2 t1 t0 ret {model.CARD} ") for line in lines)
    assert not any(".include" in line and "header" in line for line in lines)
    assert "alter VRETC dc=1" not in lines
    held = model.model_deck(setup, HOT, model.retention_points()).splitlines()
    assert held.count("alter VRETC dc=1") == 1 and held.index("alter VRETC dc=1") < held.index("op")


def test_parse_levels():
    text = f"{harness.MARKER} 0\nv(vout) = 1.4\nv({model.LEVEL_NET}) = 0.93\n{harness.MARKER} 1\n" \
           f"v({model.LEVEL_NET}) = 0.5\n"
    assert model.parse_levels(text, 2) == [0.93, 0.5]
    with pytest.raises(BenchError, match="point 1"):
        model.parse_levels(text.replace("0.5", "nan"), 2)
    with pytest.raises(BenchError, match="point 2"):
        model.parse_levels(text, 3)


def test_fit_load_step(setup, osdi):
    simulator = FakeSimulator()
    parameters, step = model.fit_load_step(simulator, setup, HOT, 50.0)
    assert parameters.gate_gain == pytest.approx(2.0, rel=model.STEP_TOLERANCE)
    assert step["undershoot_mv"] == pytest.approx(50.0, rel=model.STEP_TOLERANCE)


def test_fit_load_step_bounded(setup, osdi):
    # an undershoot no gain within the limits reaches stops the search
    with pytest.raises(BenchError, match="did not reach"):
        model.fit_load_step(FakeSimulator(), setup, HOT, 1.0)


# whole bench

def test_main(environ, osdi, capsys):
    simulator = FakeSimulator(undershoot_mv=80.0)
    assert modelbench.main(environ, simulator) == 0
    found = figures(capsys.readouterr().out)
    assert len(found["err_mv"]) == 32
    assert max(found["err_mv"]) < 1e-3
    assert found["undershoot_mv"] == [80.0]
    assert found["model_undershoot_mv"][0] == pytest.approx(80.0, rel=model.STEP_TOLERANCE)
    assert len(found["ret_err_mv"]) == 3
    assert max(found["ret_err_mv"]) < 1e-3
    assert simulator.runs[:3] == ["transistors", "transistor_step", "transistors_ret"]
    assert simulator.runs[-2:] == ["model", "model_ret"]
    folder = Path(environ["SIGNOFF_DIR"])
    assert (folder / "model.txt").read_text().startswith("vos ")
    lines = (folder / "points.txt").read_text().splitlines()
    assert len(lines) == 1 + 76 + 2 + 3
    assert [line.split()[:2] for line in lines[-3:]] == [["retention", "0"], ["retention", "16"], ["retention", "31"]]


def test_main_worst_per_code(environ, osdi, capsys, monkeypatch):
    # a model 2 mV high at one point of code 5 shows in that code's figure only
    simulate_model = model.simulate_model

    def shifted(simulate, setup, parameters, points, name="model"):
        values = simulate_model(simulate, setup, parameters, points, name)
        if name == "model":
            values[5] += 0.002
        return values

    monkeypatch.setattr(model, "simulate_model", shifted)
    assert modelbench.main(environ, FakeSimulator()) == 0
    found = figures(capsys.readouterr().out)
    errors = found["err_mv"]
    assert errors[5] == pytest.approx(2.0, abs=1e-3)
    assert max(errors[:5] + errors[6:]) < 1e-3
    assert max(found["ret_err_mv"]) < 1e-3


def test_main_retention_error(environ, osdi, capsys, monkeypatch):
    # a model 3 mV low in retention at midscale shows in the second retention figure only
    simulate_model = model.simulate_model

    def shifted(simulate, setup, parameters, points, name="model"):
        values = simulate_model(simulate, setup, parameters, points, name)
        if name == "model_ret":
            values[1] -= 0.003
        return values

    monkeypatch.setattr(model, "simulate_model", shifted)
    assert modelbench.main(environ, FakeSimulator()) == 0
    found = figures(capsys.readouterr().out)
    assert found["ret_err_mv"][1] == pytest.approx(3.0, abs=1e-3)
    assert max(found["ret_err_mv"][0], found["ret_err_mv"][2], *found["err_mv"]) < 1e-3


@pytest.mark.parametrize("faults, fail", [
    ({("transistors", 3): "drop"}, None),
    ({("transistors", 40): "drop level"}, None),
    ({("transistors", 7): "1.40x"}, None),
    ({("transistors", 70): "nan"}, None),
    ({("transistor_step", "step"): "drop"}, None),
    ({("model", 12): "drop"}, None),
    ({("model_step1", "step"): "drop"}, None),
    ({("transistors_ret", 1): "drop"}, None),
    ({("transistors_ret", 2): "nan"}, None),
    ({("transistors_ret", 0): "drop level"}, None),
    ({("model_ret", 2): "drop"}, None),
    ({("model_ret", 0): "-inf"}, None),
    ({}, "transistors"),
    ({}, "transistor_step"),
    ({}, "transistors_ret"),
    ({}, "model"),
    ({}, "model_ret"),
])
def test_main_failed(environ, osdi, capsys, faults, fail):
    assert modelbench.main(environ, FakeSimulator(faults=faults, fail=fail)) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "model bench stopped" in captured.err


def test_main_without_osdi(environ, tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(model, "OSDI", tmp_path / "missing.osdi")
    simulator = FakeSimulator()
    assert modelbench.main(environ, simulator) == 1
    assert simulator.runs == []
    assert "make model" in capsys.readouterr().err


@pytest.mark.parametrize("name", ["SIGNOFF_HEADER", "SIGNOFF_DIR"])
def test_main_settings(environ, osdi, capsys, name):
    del environ[name]
    simulator = FakeSimulator()
    assert modelbench.main(environ, simulator) == 1
    assert simulator.runs == []


# OpenVAF and ngspice

@pytest.fixture(scope="module")
def compiled_file(tmp_path_factory):
    # a real compile of the source, so that a stale build/model cannot hide an
    # error; no openvaf on PATH fails here
    assert shutil.which("openvaf"), "openvaf is not on PATH"
    path = tmp_path_factory.mktemp("openvaf") / "nelvo.osdi"
    done = subprocess.run(["openvaf", str(harness.ROOT / "model" / "nelvo.va"), "-o", str(path)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert path.is_file()
    return path


@pytest.fixture
def compiled(compiled_file, monkeypatch):
    monkeypatch.setattr(model, "OSDI", compiled_file)
    return compiled_file


def test_make_model():
    done = subprocess.run(["make", "-n", "-B", "model"], cwd=harness.ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "openvaf model/nelvo.va -o build/model/nelvo.osdi" in done.stdout
    assert model.OSDI == harness.ROOT / "build" / "model" / "nelvo.osdi"


def test_model_defaults_match():
    # the card and the instance line set every parameter, and the file's defaults agree
    text = (harness.ROOT / "model" / "nelvo.va").read_text()
    defaults = dict(re.findall(r"parameter real (\w+) = ([-+0-9.e]+)", text))
    expected = dict(model.FIXED, **dict(ModelParameters().items()))
    assert set(defaults) == set(expected)
    for name, value in expected.items():
        assert float(defaults[name]) == pytest.approx(value), name


def test_model_in_ngspice(compiled, tmp_path):
    setup = harness.Setup(Path("/unused"), Path("/unused"), (), tmp_path, "", "", 1.8, 27.0)
    plain = ModelParameters()
    points = [Point(16, 1.8, 27.0, 0.005), Point(0, 1.8, 27.0, 0.005), Point(31, 1.8, 27.0, 0.005)]
    vouts = model.simulate_model(harness.run_ngspice, setup, plain, points, "plain")
    assert vouts[0] == pytest.approx(1.400, abs=1e-5)
    for point, volts in zip(points, vouts):
        assert volts == pytest.approx(0.6 / model.beta(point.code), abs=1e-5)
    assert vouts[1] == pytest.approx(0.6 * 553 / 253, abs=1e-5)
    assert vouts[2] == pytest.approx(0.6 * 553 / 222, abs=1e-5)


def test_model_retention_in_ngspice(compiled, tmp_path):
    setup = harness.Setup(Path("/unused"), Path("/unused"), (), tmp_path, "", "", 1.8, 27.0)
    plain = ModelParameters()
    held = model.retention_points()
    active = [replace(point, ret=0) for point in held]
    vouts = model.simulate_model(harness.run_ngspice, setup, plain, held, "held")
    assert vouts[1] == pytest.approx(0.6 * 435 / 237, abs=1e-5)
    for point, volts in zip(held, vouts):
        assert volts == pytest.approx(0.6 / model.beta(point.code, 1), abs=1e-5)
    ratio = np.array(vouts) / model.simulate_model(harness.run_ngspice, setup, plain, active, "active")
    assert ratio == pytest.approx(np.full(3, 435 / 553), abs=1e-6)


def test_model_retention_threshold(compiled, tmp_path):
    # RET is read against half the supply, as the trim pins are
    setup = harness.Setup(Path("/unused"), Path("/unused"), (), tmp_path, "", "", 1.8, 27.0)
    levels = (0.0, 0.45, 0.55, 1.0)
    lines = model.model_netlist(setup, "nelvo model, RET threshold", ModelParameters(), load="dc 1m")
    lines += [".control", "set num_threads=1", "set numdgt=10", "save vout"]
    for index, level in enumerate(levels):
        lines += [f"alter VRETC dc={level:g}", "destroy all", "op", f"echo {harness.MARKER} {index}", "print v(vout)"]
    lines += [".endc", ".end", ""]
    text = harness.run_ngspice("\n".join(lines), tmp_path, "threshold")
    vouts = harness.parse_points(text, len(levels))
    assert vouts[0] == pytest.approx(1.400, abs=1e-5) and vouts[1] == pytest.approx(vouts[0], abs=1e-7)
    assert vouts[3] == pytest.approx(0.6 * 435 / 237, abs=1e-5) and vouts[2] == pytest.approx(vouts[3], abs=1e-7)


@pytest.mark.parametrize("parameters", [COLD, HOT], ids=["cold", "hot"])
def test_model_matches_equations_in_retention(compiled, tmp_path, parameters):
    setup = harness.Setup(Path("/unused"), Path("/unused"), (), tmp_path, "", "", 1.8, 27.0)
    points = model.retention_points() + [Point(9, 1.65, -20.0, 0.005, 0.61, 1), Point(31, 1.95, 85.0, 0.010, ret=1)]
    vouts = model.simulate_model(harness.run_ngspice, setup, parameters, points, "equations")
    assert np.abs(np.array(vouts) - model.predict(parameters, points)).max() < 2e-6


@pytest.mark.parametrize("parameters", [COLD, HOT], ids=["cold", "hot"])
def test_model_matches_equations(compiled, tmp_path, parameters):
    setup = harness.Setup(Path("/unused"), Path("/unused"), (), tmp_path, "", "", 1.8, 27.0)
    points = [Point(0, 1.95, 85.0, 0.0005), Point(16, 1.65, -20.0, 0.010), Point(31, 1.55, -20.0, 0.010),
              Point(31, 1.65, 27.0, 0.010), Point(9, 1.80, 27.0, 0.005, 0.61)]
    vouts = model.simulate_model(harness.run_ngspice, setup, parameters, points, "equations")
    assert np.abs(np.array(vouts) - model.predict(parameters, points)).max() < 2e-6
    shifts = np.diff(vouts)
    assert (np.abs(shifts) > 1e-3).all()
