#!/usr/bin/env python3
"""Every bench once at each crossing of doc/experiments/crossings.toml, outside CI.

Runs `signoff sim` bench by bench and corner by corner (one ngspice thread each,
--jobs at a time), keeps each run in OUT/BENCH_CORNER, and prints one line a run
with the figures that the bench printed. With --config signoff/nelvo.toml and the
five corners it gives the same figures as the sign-off, bench by bench.
"""
import argparse
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = "doc/experiments/crossings.toml"
CORNERS = ["ff_1v65_hot", "ss_1v95_cold", "ss_hot", "ff_cold", "tt_1v65_cold",
           "ss_passives_low", "ff_passives_high"]
# the conditions of each bench's row in the specification
AT = {"loop": ["--at", "iload=0.0005,0.001,0.002,0.005,0.01"], "psr": ["--at", "vdd=1.8"]}
BENCHES = ["dc", "minload", "step", "loop", "iq", "psr", "trimsteps", "startup"]


def run(config, folder, bench, corner):
    out = Path(folder) / f"{bench}_{corner}"
    command = ["signoff", "sim", config, bench, "--corner", corner, "--samples", "0", "--out", str(out),
               *AT.get(bench, [])]
    done = subprocess.run(command, capture_output=True, text=True)
    figures = [line for line in done.stdout.splitlines() if line.startswith(f"{bench} ")]
    if done.returncode != 0 or not figures:
        return f"{bench} {corner}: FAILED ({done.returncode}) {done.stdout[-300:]} {done.stderr[-300:]}"
    return "\n".join(figures)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--benches", nargs="+", default=BENCHES)
    parser.add_argument("--corners", nargs="+", default=CORNERS)
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--out", default="build/crossings")
    options = parser.parse_args()
    jobs = [(bench, corner) for bench in options.benches for corner in options.corners]
    with ThreadPoolExecutor(options.jobs) as pool:
        for line in pool.map(lambda job: run(options.config, options.out, *job), jobs):
            print(line, flush=True)


if __name__ == "__main__":
    main()
