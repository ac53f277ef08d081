#!/usr/bin/env python3
import argparse
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gmid  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SUPPLY = {"tt": 1.80, "ss_cold": 1.65, "ff_hot": 1.95, "sf_cold": 1.65, "fs_hot": 1.95}
UNIT = "@m.xb.xpl.msky130_fd_pr__pfet_01v8_lvt[id]"
INJECTED = ("@m.xb.xsg.msky130_fd_pr__pfet_01v8_lvt[id]", "@m.xb.xsc.msky130_fd_pr__pfet_01v8_lvt[id]")
REQUIRED = ("unit_end", "injected_end", "sink_end", "start_end")
SINK = "@m.xb.xsk8.msky130_fd_pr__nfet_01v8[id]"

# name: supply waveform, stop time, largest step, initial state
CASES = {
    "ramp_1us": ("pwl(0 0 1u {v})", 100e-6, 10e-9, "uic"),
    "ramp_10us": ("pwl(0 0 10u {v})", 110e-6, 20e-9, "uic"),
    "ramp_1ms": ("pwl(0 0 1m {v})", 1.1e-3, 1e-6, "uic"),
    "ramp_100ms": ("pwl(0 0 100m {v})", 101e-3, 20e-6, "uic"),
    "dip_0v9": ("pwl(0 {v} 10u {v} 11u 0.9 31u 0.9 32u {v})", 130e-6, 20e-9, ""),
    "held_zero": ("dc {v}", 100e-6, 20e-9, "zero"),
}


def deck(corner, case):
    supply = SUPPLY[corner]
    wave, stop, step, start = CASES[case]
    lines = ["nelvo_bias start-up", *gmid.model_header(gmid.ALIASES.get(corner, corner))]
    lines += [
        f".include {ROOT / 'cells' / 'nelvo_bias.spice'}",
        f"vs vin 0 {wave.format(v=supply)}",
        "xb vin 0 pbias pcas nbias ncas nelvo_bias",
        "cpb pbias vin 0.5p",
        "cpc pcas vin 0.5p",
        "cnb nbias 0 0.5p",
        "cnc ncas 0 0.5p",
    ]
    if start == "zero":
        lines.append(f".ic v(pbias)={supply} v(pcas)={supply} v(nbias)=0 v(ncas)=0 v(xb.ngate)=0 v(xb.start)=0")
    uic = "uic" if start else ""
    injected = " + ".join(f"abs({name})" for name in INJECTED)
    lines += [
        ".control",
        "set num_threads=1",
        f"save v(vin) v(xb.start) {UNIT} {' '.join(INJECTED)} {SINK}",
        f"tran {step} {stop} 0 {step} {uic}",
        f"let unit = {UNIT}*1e6",
        f"let injected = ({injected})*1e9",
        f"let sink = {SINK}*1e9",
        f"meas tran unit_end find unit at={stop}",
        f"meas tran injected_end find injected at={stop}",
        f"meas tran sink_end find sink at={stop}",
        f"meas tran start_end find v(xb.start) at={stop}",
        "let half = unit_end/2",
        "meas tran t_half when unit=half cross=last",
        "meas tran v_half find v(vin) when unit=half cross=last",
        "let error = abs(unit - unit_end)/unit_end",
        "meas tran t_settled when error=0.02 cross=last",
        'echo "result unit_end=$&unit_end injected_end=$&injected_end sink_end=$&sink_end start_end=$&start_end'
        ' t_half=$&t_half v_half=$&v_half t_settled=$&t_settled"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run(corner, case):
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "deck.sp"
        path.write_text(deck(corner, case))
        (Path(folder) / ".spiceinit").write_text("set ngbehavior=hsa\n")
        done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder)
    for line in done.stdout.splitlines():
        if line.startswith("result "):
            figures = dict(item.split("=", 1) for item in line.split()[1:])
            # a crossing that never happened is a result, an end value that is missing is not
            if any(figures[key] == "" for key in REQUIRED):
                raise RuntimeError(f"{corner} {case}: a measure found nothing: {line}")
            return {key: float(value) if value else None for key, value in figures.items()}
    raise RuntimeError(f"{corner} {case}: no result\n{done.stdout[-2000:]}{done.stderr[-2000:]}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corners", nargs="+", default=list(SUPPLY))
    parser.add_argument("--cases", nargs="+", default=list(CASES))
    parser.add_argument("--jobs", type=int, default=2)
    options = parser.parse_args()
    jobs = [(corner, case) for corner in options.corners for case in options.cases]
    with ThreadPoolExecutor(options.jobs) as pool:
        results = list(pool.map(lambda job: run(*job), jobs))
    print("corner case iu_end_ua injected_end_na sink_end_na start_end_v t_half_s vin_at_half_v t_settled_s")
    for (corner, case), figures in zip(jobs, results):
        print(corner, case, *("none" if figures[key] is None else f"{figures[key]:.4g}" for key in
                              ("unit_end", "injected_end", "sink_end", "start_end", "t_half", "v_half", "t_settled")))


if __name__ == "__main__":
    main()
