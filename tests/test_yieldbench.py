import shutil
import subprocess

import numpy
import pytest

from nelvo import model, trim, yieldbench
from nelvo.harness import ROOT, BenchError
from nelvo.mismatch import Spread

SPREAD = Spread(offset_v=0.004, load_v=0.003, samples=30, offset_sample_v=0.0033, load_sample_v=0.0025)
PARAMETERS = model.ModelParameters(vos=-0.0005, rload=-0.007)


def test_draws():
    draws = yieldbench.draw_parts(PARAMETERS, SPREAD)
    assert len(draws) == 500
    vrefs = numpy.array([part.vref for part in draws])
    assert vrefs.min() >= 0.582 and vrefs.max() <= 0.618
    assert vrefs.min() < 0.584 and vrefs.max() > 0.616
    offsets = numpy.array([part.vos for part in draws]) - PARAMETERS.vos
    assert abs(offsets.mean()) < 0.0006 and offsets.std() == pytest.approx(0.004, rel=0.1)
    shifts = (numpy.array([part.rload for part in draws]) - PARAMETERS.rload) * 0.0095
    assert shifts.std() == pytest.approx(0.003, rel=0.1)
    errors = numpy.array([part.errors for part in draws])
    assert errors.shape == (500, 32) and numpy.abs(errors).max() <= 0.001
    assert draws == yieldbench.draw_parts(PARAMETERS, SPREAD)


def test_code_deck(monkeypatch):
    monkeypatch.setattr(model, "load_lines", lambda: [".model nelvo_model nelvo"])
    draws = yieldbench.draw_parts(PARAMETERS, SPREAD, count=3)
    lines = yieldbench.code_deck(PARAMETERS, draws).splitlines()
    assert sum(line.startswith("N") for line in lines) == 3
    assert sum(line.startswith("B") for line in lines) == 5
    assert "dc VC 0 31 1" in lines
    assert "wrdata codes.txt v(out0) v(out1) v(out2)" in lines
    assert any(line.startswith("N1 vin 0 out1 vref1 pin4 pin3 pin2 pin1 pin0 ") for line in lines)


def test_condition_deck(monkeypatch):
    monkeypatch.setattr(model, "load_lines", lambda: [".model nelvo_model nelvo"])
    draws = yieldbench.draw_parts(PARAMETERS, SPREAD, count=2)
    lines = yieldbench.condition_deck(PARAMETERS, draws, [5, 16]).splitlines()
    assert any(line.startswith("N0 vin 0 out0 vref0 0 0 vin 0 vin ") for line in lines)
    assert any(line.startswith("N1 vin 0 out1 vref1 vin 0 0 0 0 ") for line in lines)
    assert sum(line.startswith("wrdata condition") for line in lines) == 9
    assert "alter VS dc=1.65" in lines and "option temp=-20" in lines


def test_read_table(tmp_path):
    path = tmp_path / "codes.txt"
    with pytest.raises(BenchError, match="no codes.txt"):
        yieldbench.read_table(path, 2, 2)
    path.write_text("0 1.40 0 1.41\n1 1.42 1 1.43\n")
    assert yieldbench.read_table(path, 2, 2).tolist() == [[1.40, 1.41], [1.42, 1.43]]
    with pytest.raises(BenchError):
        yieldbench.read_table(path, 3, 2)
    path.write_text("0 1.40 0 nan\n1 1.42 1 1.43\n")
    with pytest.raises(BenchError):
        yieldbench.read_table(path, 2, 2)
    path.write_text("0 1.40 0 1.4x\n1 1.42 1 1.43\n")
    with pytest.raises(BenchError, match="garbled"):
        yieldbench.read_table(path, 2, 2)


def test_trim_parts():
    draws = yieldbench.draw_parts(PARAMETERS, SPREAD, count=4)
    codes = numpy.arange(32)
    table = numpy.array([[(part.vref + part.vos) / model.beta(code) for part in draws] for code in codes])
    table[:, 3] = 1.0
    results = yieldbench.trim_parts(draws, table)
    for part, result in zip(draws[:3], results[:3]):
        assert result.accepted
        assert abs(result.vout_v - 1.4) < 0.0045
    assert isinstance(results[3], trim.TrimError)


def test_model_table(tmp_path):
    # the compiled model read at every code through the swept trim pins
    if not model.OSDI.is_file():
        subprocess.run(["make", "model"], cwd=ROOT, check=True, capture_output=True)
    assert shutil.which("ngspice")
    draws = [yieldbench.Draw(0.600, 0.0, 0.0, (0.0,) * 32), yieldbench.Draw(0.590, 0.002, 0.0, (0.0,) * 32)]
    parameters = model.ModelParameters()
    deck = tmp_path / "codes.sp"
    deck.write_text(yieldbench.code_deck(parameters, draws))
    subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, check=True, capture_output=True)
    table = yieldbench.read_table(tmp_path / "codes.txt", 32, 2)
    steps = numpy.diff(table, axis=0)
    assert numpy.all(steps > 0.004) and numpy.all(steps < 0.008)
    assert table[16, 0] == pytest.approx(0.600 / model.beta(16), abs=0.005)
