#!/usr/bin/env python3
"""Spread of the load shift over a sampled dc run, outside CI.

Reads the run folders that `signoff sim signoff/nelvo.toml dc --corner C --samples N
--out OUT` leaves in OUT/spec/dc/C_sample_K, takes the two vout_v lines of each
(0.5 mA, then 10 mA) and prints the shift VOUT(10 mA) - VOUT(0.5 mA) in mV.
A sample without both lines stops the script.
"""
import re
import statistics
import sys
from pathlib import Path


def main(out, corner):
    folders = sorted(Path(out, "spec", "dc").glob(f"{corner}_sample_*"))
    if not folders:
        sys.exit(f"no samples of {corner} under {out}")
    shifts = []
    for folder in folders:
        values = [float(v) for v in re.findall(r"(?m)^vout_v = (\S+)$", (folder / "run.log").read_text())]
        if len(values) != 2:
            sys.exit(f"{folder}: {len(values)} vout_v lines, not 2")
        shifts.append((values[1] - values[0]) * 1e3)
    print(f"{corner}: {len(shifts)} samples, shift from 0.5 to 10 mA {min(shifts):+.1f} to {max(shifts):+.1f} mV, "
          f"mean {statistics.mean(shifts):+.2f} mV, sigma {statistics.stdev(shifts):.2f} mV")


if __name__ == "__main__":
    main(*sys.argv[1:3])
