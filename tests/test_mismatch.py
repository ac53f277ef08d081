import re
from pathlib import Path

import pytest

from nelvo import harness, mismatch
from nelvo.harness import BenchError

HEADER = "* tt\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.option seed=1 \n.temp 27\n.param vdd=1.8\n"


@pytest.fixture
def setup(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    return harness.Setup(header, tmp_path / "cells.spice", harness.UPPER_CELLS, tmp_path, "", "tt", 1.8, 27.0)


class Sampler:
    # one regulator a seed, offset and load shift drawn from the seed
    def __init__(self):
        self.decks = []

    def __call__(self, text, folder, name):
        self.decks.append(text)
        header = re.search(r'\.include "(\S+mismatch\d+\.spice)"', text)[1]
        seed = int(re.search(r"(?m)^\.option seed=(\d+)$", Path(header).read_text())[1])
        offset = ((seed * 37) % 11 - 5) * 1e-3
        shift = ((seed * 13) % 7 - 3) * 1e-3
        out = []
        for index, load in enumerate(re.findall(r"(?m)^alter IL dc=(\S+)$", text)):
            level = 0.6 + offset + (shift / 2 if float(load) > 0.005 else -shift / 2)
            out += [f"nelvo_point {index}", f"v(vout) = {level / mismatch.BETA_MID:.10e}"]
        return "\n".join(out) + "\n"


def test_header(setup):
    path = mismatch.header_with_mismatch(setup, 1005)
    text = path.read_text()
    assert ".param MC_MM_SWITCH=1" in text.splitlines()
    assert ".option seed=1005" in text.splitlines()
    assert ".param MC_PR_SWITCH=0" in text.splitlines()
    assert setup.header.read_text() == HEADER


@pytest.mark.parametrize("text", [HEADER.replace(".option seed=1 \n", ""),
                                  HEADER.replace(".param MC_MM_SWITCH=0\n", ""),
                                  HEADER + ".param MC_MM_SWITCH=0\n"])
def test_header_unexpected(setup, text):
    setup.header.write_text(text)
    with pytest.raises(BenchError):
        mismatch.header_with_mismatch(setup, 1001)


def test_upper_sigma():
    values = [-1.0, 1.0] * 15
    upper, sample = mismatch.upper_sigma(values)
    assert sample == pytest.approx(1.0170, abs=1e-4)
    assert upper / sample == pytest.approx(1.2112, abs=1e-3)


def test_spread(setup):
    sampler = Sampler()
    spread = mismatch.measure_spread(sampler, setup, samples=12)
    assert len(sampler.decks) == 12
    assert spread.samples == 12
    assert 1e-3 < spread.offset_sample_v < 5e-3
    assert spread.offset_v > spread.offset_sample_v
    assert 1e-3 < spread.load_sample_v < 3e-3
    for deck in sampler.decks:
        assert "alter VS dc=1.8" in deck and "option temp=27" in deck
    assert (setup.folder / "mismatch.txt").is_file()


def test_spread_without_mismatch(setup):
    def same(text, folder, name):
        return "nelvo_point 0\nv(vout) = 1.4\nnelvo_point 1\nv(vout) = 1.399\n"
    with pytest.raises(BenchError, match="mismatch switch"):
        mismatch.measure_spread(same, setup, samples=4)
