import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import oppoint  # noqa: E402

LISTED = [("xcore.xbuf.xf", "sky130_fd_pr__pfet_01v8_lvt"), ("xcore.xsre.xd", "sky130_fd_pr__nfet_01v8_lvt")]


def text(values):
    lines = []
    for (name, model), numbers in zip(LISTED, values):
        for quantity, number in zip(oppoint.QUANTITIES, numbers):
            lines.append(f"@m.xdut.{name}.m{model}[{quantity}] = {number}")
    return "\n".join(lines)


def test_known_point():
    rows = oppoint.parse(text([("-1.0e-05", "1.2e-04", "-0.5", "-0.1"), ("2e-06", "5e-05", "0.05", "0.08")]), LISTED)
    name, current, gm_id, vds, vdsat = rows[0]
    assert name == "xcore.xbuf.xf"
    assert current == pytest.approx(10e-6)
    assert gm_id == pytest.approx(12.0)
    assert (vds, vdsat) == (0.5, 0.1)
    assert rows[1][3] < rows[1][4]


def test_missing_value():
    with pytest.raises(oppoint.OperatingPointError):
        oppoint.parse(text([("1e-05", "1.2e-04", "0.5", "0.1")]), LISTED)


def test_garbled_value():
    with pytest.raises(oppoint.OperatingPointError):
        oppoint.parse(text([("1e-05", "1.2e-04", "0.5", "0.1"), ("2e-06", "nan?", "0.05", "0.08")]), LISTED)


def test_nan_value():
    with pytest.raises(oppoint.OperatingPointError):
        oppoint.parse(text([("1e-05", "nan", "0.5", "0.1"), ("2e-06", "5e-05", "0.05", "0.08")]), LISTED)


def test_nodes_need_every_node():
    text = "\n".join(f"v({node}) = 1.0" for node in oppoint.NODES)
    assert oppoint.nodes(text)["xdut.g"] == 1.0
    with pytest.raises(oppoint.OperatingPointError):
        oppoint.nodes(text.replace("v(xdut.g) = 1.0", ""))
    with pytest.raises(oppoint.OperatingPointError):
        oppoint.nodes(text.replace("v(xdut.g) = 1.0", "v(xdut.g) = garbage"))


def test_devices_cover_the_core():
    names = {name for name, _ in oppoint.devices()}
    assert {"xcore.xea.xi1a", "xcore.xbuf.xf", "xcore.xsre.xm1", "xpass.xp1", "xpass.xrep"} <= names
