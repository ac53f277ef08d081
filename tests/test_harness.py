import os
import stat
from pathlib import Path

import pytest

from nelvo import harness
from nelvo.harness import BenchError, Point, log_failures, op_deck, parse_figures, parse_points, trim_gains

# deck

def test_trim_gains():
    assert trim_gains(5) == [(4, 0), (3, 0), (2, 1), (1, 0), (0, 1)]
    assert trim_gains(16) == [(4, 1), (3, 0), (2, 0), (1, 0), (0, 0)]
    for code in (-1, 32):
        with pytest.raises(BenchError):
            trim_gains(code)


@pytest.fixture
def setup(tmp_path):
    return harness.Setup(Path("/a/header.spice"), Path("/a/cells.spice"), harness.UPPER_CELLS, tmp_path,
                         "", "tt", 1.8, 27.0)


def test_deck(setup):
    points = [Point(16, 1.8, 27.0, 0.005), Point(3, 1.65, -20.0, 0.0005, 0.6012345)]
    lines = op_deck(setup, "nelvo trim bench", points).splitlines()
    assert lines[0] == "nelvo trim bench"
    assert lines[1:3] == ['.include "/a/header.spice"', '.include "/a/cells.spice"']
    assert f'.include "{harness.SOURCES}"' in lines
    for path in harness.UPPER_CELLS:
        assert f'.include "{path}"' in lines
    for line in ("xdut vin 0 vout vref t4 t3 t2 t1 t0 ret nelvo", "CL vout 0 1n", "set num_threads=1", ".options noopiter klu"):
        assert line in lines
    assert lines.count("op") == 2 and lines.count("destroy all") == 2
    first = lines[:lines.index("echo nelvo_point 0")]
    for line in ("alter VS dc=1.8", "alter VR dc=0.600000", "alter @et4[gain]=1", "alter @et0[gain]=0",
                 "alter IL dc=0.005", "option temp=27"):
        assert line in first
    second = lines[lines.index("echo nelvo_point 0"):]
    for line in ("alter VS dc=1.65", "alter VR dc=0.601235", "alter @et1[gain]=1", "alter @et0[gain]=1",
                 "alter @et4[gain]=0", "alter IL dc=0.0005", "option temp=-20"):
        assert line in second
    assert lines[-2:] == [".endc", ".end"]


def test_sources_file():
    # the names that the decks alter stand in the common sources
    text = harness.SOURCES.read_text()
    for name in ("VS vsup 0 {vdd}", "VR vrefs 0 0.6", "RS vsup vin 0.1", "RR vrefs vref 20k"):
        assert name in text
    for bit in range(5):
        assert f"ET{bit} t{bit}s 0 vsup 0 " in text
        assert f"RT{bit} t{bit}s t{bit} 1k" in text


# ngspice output

GOOD = """Circuit: nelvo trim bench
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
nelvo_point 0
v(vout) = 1.4012345678e+00
nelvo_point 1
v(vout) = 1.3950000000e+00
"""


def test_parse_points():
    assert parse_points(GOOD, 2) == [1.4012345678, 1.395]


@pytest.mark.parametrize("value", ["1.40x", "nan", "", "1.4e", "*****", "1e999", "1,4"])
def test_parse_garbled(value):
    with pytest.raises(BenchError, match="garbled"):
        parse_points(GOOD.replace("1.3950000000e+00", value), 2)


def test_parse_missing_value():
    with pytest.raises(BenchError, match="point 1 of 2"):
        parse_points(GOOD.replace("v(vout) = 1.3950000000e+00\n", ""), 2)


def test_parse_missing_point():
    with pytest.raises(BenchError, match="point 2 of 3"):
        parse_points(GOOD, 3)


def test_parse_stray_value():
    with pytest.raises(BenchError, match="outside a point"):
        parse_points(GOOD + "v(vout) = 1.4e+00\n", 2)


def test_parse_repeated_point():
    with pytest.raises(BenchError, match="twice"):
        parse_points(GOOD + "nelvo_point 1\nv(vout) = 1.4e+00\n", 2)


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
    assert parse_points(harness.run_ngspice("deck\n", tmp_path, "codes"), 2) == [1.4012345678, 1.395]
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
        harness.run_ngspice("deck\n", tmp_path, "codes")


def test_run_without_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(BenchError, match="not on PATH"):
        harness.run_ngspice("deck\n", tmp_path, "codes")




def test_ramp_lines():
    points = [Point(20, 1.65, -20.0, 0.0005, 0.59), Point(20, 1.65, -20.0, 0.01, 0.59),
              Point(20, 1.8, -20.0, 0.01, 0.59)]
    lines = harness.ramp_lines(points, first=6)
    assert "alter VR dc=0.590000" in lines and "option temp=-20" in lines
    assert "alter @et4[gain]=1" in lines and "alter @et2[gain]=1" in lines
    supply = next(line for line in lines if line.startswith("alter @vs[pwl]"))
    load = next(line for line in lines if line.startswith("alter @il[pwl]"))
    assert supply == "alter @vs[pwl] = [ 0 1.65 4e-05 1.65 5e-05 1.65 9e-05 1.65 0.0001 1.8 0.00014 1.8 ]"
    assert load == "alter @il[pwl] = [ 0 0.0005 4e-05 0.0005 5e-05 0.01 9e-05 0.01 0.0001 0.01 0.00014 0.01 ]"
    assert lines.index("destroy all") < lines.index("tran 1e-06 0.000142 0 1e-06")
    assert [line for line in lines if line.startswith("echo")] == [f"echo nelvo_point {n}" for n in (6, 7, 8)]
    assert "meas tran level8 find v(vout) at=0.00014" in lines
    text = "m\nnelvo_point 0\nvout_read0 = 1.4010000000e+00\nlevel1 = 1.3e+00\nnelvo_point 1\nvout_read1 = 1.399e+00\n"
    assert parse_points(text, 2) == [1.401, 1.399]


def test_ramp_schedule_retention():
    points = [Point(20, 1.95, -20.0, 0.0005), Point(20, 1.95, -20.0, 0.0, ret=1), Point(20, 1.95, -20.0, 0.001, ret=1)]
    times, reads = harness.ramp_schedule(points)
    assert reads == pytest.approx([40e-6, 150e-6, 210e-6])
    assert times == pytest.approx([0, 40e-6, 50e-6, 150e-6, 160e-6, 210e-6])


def test_ramp_mixed_points():
    with pytest.raises(BenchError, match="differ"):
        harness.ramp_lines([Point(20, 1.65, -20.0, 0.0005), Point(21, 1.65, -20.0, 0.01)])


# ngspice sessions

# answers like ngspice in pipe mode: a prompt with each command, the echo
# text, and a fixed v(vout) for each print
PIPE = r"""
test -f session.sp || { echo "no session.sp"; exit 1; }
n=0
while IFS= read -r line; do
  n=$((n + 1))
  echo "ngspice $n -> $line"
  case "$line" in
    quit) exit 0 ;;
    "echo "*) echo "${line#echo }" ;;
    "print v(vout)") echo "v(vout) = 1.4000000000e+00" ;;
    op) [ -f fail ] && echo "Note: Transient op started" >&2 ;;
  esac
done
"""


def session_deck(setup, points):
    return op_deck(setup, "nelvo trim bench", points)


def test_session(tmp_path, monkeypatch, setup):
    fake_ngspice(tmp_path / "bin", PIPE)
    monkeypatch.setenv("PATH", f"{tmp_path / 'bin'}{os.pathsep}{os.environ['PATH']}")
    points = [Point(16, 1.8, 27.0, 0.005), Point(17, 1.8, 27.0, 0.005)]
    with harness.Session() as session:
        first = parse_points(session(session_deck(setup, points), setup.folder, "codes1"), 2)
        second = parse_points(session(session_deck(setup, points[:1]), setup.folder, "codes2"), 1)
    assert first == [1.4, 1.4] and second == [1.4]
    assert (setup.folder / "session.sp").read_text().rstrip().endswith(".end")
    assert "nelvo_batch_end 2" in (setup.folder / "codes2.log").read_text()
    assert (setup.folder / "codes2.sp").read_text().splitlines()[0] == "set num_threads=1"
    assert session.process is None


def test_session_failed_op(tmp_path, monkeypatch, setup):
    fake_ngspice(tmp_path / "bin", PIPE)
    monkeypatch.setenv("PATH", f"{tmp_path / 'bin'}{os.pathsep}{os.environ['PATH']}")
    (setup.folder / "fail").write_text("")
    with harness.Session() as session, pytest.raises(BenchError, match="Transient op"):
        session(session_deck(setup, [Point(16, 1.8, 27.0, 0.005)]), setup.folder, "codes1")


def test_session_ended(tmp_path, monkeypatch, setup):
    fake_ngspice(tmp_path / "bin", "read -r line\necho 'Error: no circuit'\nexit 3\n")
    monkeypatch.setenv("PATH", f"{tmp_path / 'bin'}{os.pathsep}{os.environ['PATH']}")
    with harness.Session() as session, pytest.raises(BenchError, match="ended with code 3"):
        session(session_deck(setup, [Point(16, 1.8, 27.0, 0.005)]), setup.folder, "codes1")


def test_session_other_netlist(tmp_path, monkeypatch, setup):
    fake_ngspice(tmp_path / "bin", PIPE)
    monkeypatch.setenv("PATH", f"{tmp_path / 'bin'}{os.pathsep}{os.environ['PATH']}")
    points = [Point(16, 1.8, 27.0, 0.005)]
    with harness.Session() as session:
        session(session_deck(setup, points), setup.folder, "codes1")
        other = op_deck(setup, "nelvo other title", points)
        with pytest.raises(BenchError, match="changes the netlist"):
            session(other, setup.folder, "codes2")


def test_session_deck_shape(setup):
    with pytest.raises(BenchError, match="control block"):
        harness.Session()("title\n.end\n", setup.folder, "codes1")


def test_figures():
    text = "gain_db = 52.5\nnoise = 3e-9\ngain_db = 53.0\nother = x\n"
    assert parse_figures(text, ["gain_db", "noise"]) == {"gain_db": 53.0, "noise": 3e-9}
    with pytest.raises(BenchError, match="no missing"):
        parse_figures(text, ["gain_db", "missing"])
    with pytest.raises(BenchError, match="garbled"):
        parse_figures("gain_db = nan\n", ["gain_db"])
