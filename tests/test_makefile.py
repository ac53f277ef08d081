import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_default_goal_builds_before_benches():
    lines = subprocess.run(["make", "-C", str(ROOT), "--dry-run", "--always-make"],
                           capture_output=True, text=True, check=True).stdout.splitlines()
    first_bench = next(index for index, line in enumerate(lines) if line.lstrip().startswith("signoff sim"))
    built = lines[:first_bench]
    assert any(" -m venv " in line for line in built)
    for cell in ("nelvo_ea", "nelvo_buf", "nelvo_sre"):
        assert any(line.startswith("cd build/layout/") and f"layout/{cell}.tcl" in line for line in built)
    assert any(line.startswith("openvaf model/nelvo.va") for line in built)
