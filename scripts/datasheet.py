#!/usr/bin/env python3
"""Datasheet figures, plots and tables from runs at the five corners of the specification."""
import argparse
import csv
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CONFIG = "signoff/nelvo.toml"
LIMITS = "signoff/nelvo.limits.toml"
CORNERS = ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"]
DRAWN = ["nelvo_ea", "nelvo_buf", "nelvo_sre"]
# bench and --at of each run, longest first so that the pool ends together
RUNS = {
    "trimsteps": ("trimsteps", None),
    "step": ("step", None),
    "startup": ("startup", None),
    "dropout": ("dropout", None),
    "loadline": ("loadline", None),
    "minload": ("minload", None),
    "loop": ("loop", "iload=0.0005,0.01"),
    "clamp": ("clamp", None),
    "line": ("line", None),
    "rejection": ("rejection", None),
    "rejection_1v8": ("rejection", "vdd=1.8"),
    "noise": ("noise", None),
    "dc": ("dc", None),
}
LOADS = {"light": "0.5 mA", "heavy": "10 mA"}
# run folder suffix of each load that the loop bench is run at
LOAD_KEYS = {"0.0005": "light", "0.01": "heavy"}
OUT = Path("build/datasheet")
IMAGES = Path("doc/img")
TABLES = Path("doc/datasheet_figures.rst")
SIGNOFF = Path("build/signoff/nelvo")
COMMAND = "make datasheet"

BOLTZMANN = 1.380649e-23
# top ladder unit with its heads at tt, as the ladder generator sizes it
LADDER_UNIT_OHM = 738
TROUBLE = re.compile(r"error|failed!|aborted|too small|singular|no convergence|not available", re.I)
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ff_hot": "tab:red", "sf_cold": "tab:green",
           "fs_hot": "tab:orange"}


class RunError(Exception):
    pass


class Run:
    """One ngspice run of a bench, with its printed figures, curves and netlist."""

    def __init__(self, bench, corner, folder):
        self.bench, self.corner, self.folder = bench, corner, folder
        log = folder / "run.log"
        if not log.exists():
            raise RunError(f"{folder}: no run.log")
        text = log.read_text()
        trouble = [line for line in text.splitlines() if TROUBLE.search(line)]
        if trouble:
            raise RunError(f"{log}: {trouble[0].strip()}")
        if "Simulation executed" not in text:
            raise RunError(f"{log}: ngspice did not finish")
        if bench == "noise" and "Using SPARSE" not in text:
            raise RunError(f"{log}: .noise needs the sparse solver, KLU gives wrong noise")
        self.figures = {}
        for line in text.splitlines():
            match = FIGURE.match(line.strip())
            if match:
                try:
                    value = float(match.group(2))
                except ValueError:
                    raise RunError(f"{log}: {line.strip()}") from None
                if not math.isfinite(value):
                    raise RunError(f"{log}: {line.strip()}")
                self.figures.setdefault(match.group(1), []).append(value)
        cells = (folder / "cells.spice").read_text()
        extracted = [cell for cell in DRAWN if f"* {cell}, extracted by Magic" in cells]
        self.source = "extracted" if len(extracted) == len(DRAWN) else "schematic"

    def figure(self, name, index=0):
        values = self.figures.get(name, [])
        if len(values) <= index:
            raise RunError(f"{self.folder}/run.log: no figure {name} (line {index + 1})")
        return values[index]

    def curve(self, name):
        path = self.folder / name
        if not path.exists():
            raise RunError(f"{path}: missing")
        lines = path.read_text().splitlines()
        header = not re.match(r"^\s*[-+0-9]", lines[0])
        data = np.loadtxt(path, skiprows=1 if header else 0, ndmin=2)
        if len(data) < 2:
            raise RunError(f"{path}: {len(data)} points")
        # without wr_singlescale each vector comes with its own copy of the scale
        if not header and data.shape[1] > 2:
            data = data[:, [0, *range(1, data.shape[1], 2)]]
        return data


def run_name(name, corner="CORNER"):
    bench, at = RUNS.get(name, (name, None))
    return (f"signoff sim {CONFIG} {bench} --corner {corner} --samples 0 --out {OUT}/{name}_{corner}"
            + (f" --at {at}" if at else ""))


def simulate(name, corner, fresh):
    bench, at = RUNS[name]
    out = OUT / f"{name}_{corner}"
    if fresh:
        command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "-j", "1",
                   "--out", str(out)]
        if at:
            command += ["--at", at]
        done = subprocess.run(command, capture_output=True, text=True)
        OUT.mkdir(parents=True, exist_ok=True)
        (OUT / f"{name}_{corner}.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            raise RunError(f"{name} {corner}: signoff sim ended {done.returncode}, see {OUT}/{name}_{corner}.log")
        if not any(line.startswith(f"{bench} {corner}") for line in done.stdout.splitlines()):
            raise RunError(f"{name} {corner}: nothing printed, see {OUT}/{name}_{corner}.log")
    folders = sorted((out / "spec" / bench).glob(f"{corner}*"))
    if not folders:
        raise RunError(f"{name} {corner}: no run under {out}/spec/{bench}")
    runs = {}
    for folder in folders:
        load = re.search(r"_iload_(\S+)$", folder.name)
        if load and load.group(1) not in LOAD_KEYS:
            raise RunError(f"{folder}: no datasheet key for the load {load.group(1)}")
        key = LOAD_KEYS[load.group(1)] if load else ""
        runs[key] = Run(bench, corner, folder)
    if at and at.startswith("iload="):
        expected = {LOAD_KEYS[value] for value in at.removeprefix("iload=").split(",")}
    else:
        expected = {""}
    if set(runs) != expected:
        raise RunError(f"{name} {corner}: runs {sorted(runs)} under {out}")
    return runs


def simulate_all(jobs, fresh):
    work = [(name, corner) for name in RUNS for corner in CORNERS]
    failures, runs = [], {}

    def one(job):
        try:
            runs[job] = simulate(*job, fresh)
            if fresh:
                print(f"{job[0]} {job[1]}: done", flush=True)
        except RunError as error:
            failures.append(str(error))

    with ThreadPoolExecutor(jobs) as pool:
        list(pool.map(one, work))
    if failures:
        sys.exit("\n".join(["datasheet: runs failed"] + sorted(failures)))
    return runs


class Row:
    def __init__(self, parameter, condition, unit, bench, values, digits, sources):
        self.parameter, self.condition, self.unit, self.bench = parameter, condition, unit, bench
        self.values, self.digits = values, digits
        missing = [corner for corner in CORNERS if corner not in values]
        if missing:
            raise RunError(f"{parameter}, {condition}: no value at {', '.join(missing)}")
        found = {sources[corner] for corner in CORNERS}
        self.source = found.pop() if len(found) == 1 else "mixed"

    def cells(self):
        text = {corner: f"{self.values[corner] + 0.0:.{self.digits}f}" for corner in CORNERS}
        cells = []
        for extreme in (min, max):
            value = text[extreme(CORNERS, key=lambda corner: self.values[corner])]
            cells.append(f"{value} ({', '.join(corner for corner in CORNERS if text[corner] == value)})")
        return [cells[0], text["tt"], cells[1]]


def settle_time(run, load, share=0.01):
    curve = run.curve(f"startup_{load}.dat")
    time, vout = curve[:, 0], curve[:, 1]
    final = vout[-1]
    outside = np.nonzero(np.abs(vout - final) > share * final)[0]
    if len(outside) == 0:
        return time[0]
    if outside[-1] + 1 >= len(time):
        raise RunError(f"{run.folder}: VOUT is not within 1 % of its final value at the end")
    return time[outside[-1] + 1]


def raw_values(path):
    lines = path.read_text().splitlines()
    start = lines.index("Variables:") + 1
    names = []
    while not lines[start + len(names)].startswith("Values:"):
        name = lines[start + len(names)].split()[1]
        names.append(re.sub(r"^v\((.*)\)$", r"\1", name))
    values = " ".join(lines[start + len(names) + 1:]).split()[1:]
    if len(values) != len(names):
        raise RunError(f"{path}: {len(values)} values for {len(names)} vectors")
    return dict(zip(names, (float(value) for value in values)))


def noise_shares(run, load):
    """Integrated output noise of groups of devices, in uV, from the run's per-device totals."""
    totals = raw_values(run.folder / f"noise_{load}_total.raw")
    groups = dict.fromkeys(("ladder", "bias", "resistors", "amplifier", "amplifier_flicker"), 0.0)
    for name, value in totals.items():
        resistor = re.match(r"^onoise_total_r\.xdut\.(\w+)\.\w+\.(rbody|rhead)$", name)
        transistor = re.match(r"^onoise_total\.m\.xdut\.xcore\.xea\.\w+\.msky130_\w+(\.1overf)?$", name)
        if resistor:
            groups["resistors"] += value ** 2
            if resistor.group(1) == "xlad":
                groups["ladder"] += value ** 2
            elif resistor.group(1) == "xbias":
                groups["bias"] += value ** 2
        elif transistor:
            groups["amplifier_flicker" if transistor.group(1) else "amplifier"] += value ** 2
    groups = {key: math.sqrt(value) * 1e6 for key, value in groups.items()}
    groups["total"] = totals["onoise_total"] * 1e6
    if groups["ladder"] <= 0 or groups["bias"] <= 0:
        raise RunError(f"{run.folder}: the res_high_po resistors give no noise")
    return groups


def figures(runs):
    rows = []

    def add(parameter, condition, unit, bench, digits, value, key=""):
        values, sources = {}, {}
        for corner in CORNERS:
            run = runs[(bench, corner)][key]
            values[corner], sources[corner] = value(run), run.source
        rows.append(Row(parameter, condition, unit, bench, values, digits, sources))

    add("Output voltage", "midscale, 0.5 mA", "V", "dc", 4, lambda r: r.figure("vout_v", 0))
    add("Output voltage", "midscale, 10 mA", "V", "dc", 4, lambda r: r.figure("vout_v", 1))
    add("Load regulation", "V(10 mA) - V(0.5 mA), midscale", "mV", "dc", 2,
        lambda r: (r.figure("vout_v", 1) - r.figure("vout_v", 0)) * 1e3)
    for load, current in LOADS.items():
        add("Line regulation", f"1.65 to 1.95 V, {current}", "mV/V", "line", 2,
            lambda r, load=load: r.figure(f"line_{load}_mv_per_v"))
    add("Dropout input voltage", "output 1 % below its value at the corner's supply, 10 mA", "V", "dropout", 3,
        lambda r: r.figure("dropout_vin_v"))
    add("Dropout voltage", "VIN - VOUT at that input, 10 mA", "mV", "dropout", 0,
        lambda r: r.figure("dropout_v") * 1e3)
    add("Lowest load in the regulation band", "1.379 to 1.421 V, midscale", "mA", "minload", 2,
        lambda r: r.figure("min_load_ma"))
    add("Output at no load", "midscale", "V", "dc", 4, lambda r: r.figure("noload_v"))
    add("Pass gate below VIN at no load", "midscale", "mV", "dc", 1, lambda r: r.figure("gate_room_v") * 1e3)
    add("Clamp level", "output above its 0.5 mA value where the shunt sinks 10 uA", "mV", "clamp", 1,
        lambda r: r.figure("clamp_level_mv"))
    add("Highest output through load steps",
        "0.5 mA to no load in four steps 40 us apart, 1 us edges; a single fall from 0.5 mA to no load "
        "lifts the output further, because the clamp starts from rest", "V", "clamp", 4,
        lambda r: r.figure("release_highest_v"))
    add("Highest output through load steps", "no load to 0.2 mA driven in, 1 us edges", "V", "clamp", 4,
        lambda r: r.figure("driven_highest_v"))
    add("Output with the clamp fully on", "1.2 mA driven in, reference 0.4 V", "V", "clamp", 4,
        lambda r: r.figure("full_sink_v"))
    for load, current in LOADS.items():
        add("Phase margin", f"{current}, probe at FB", "deg", "loop", 1, lambda r: r.figure("pm_fb_deg"), load)
        add("Phase margin", f"{current}, probe at G", "deg", "loop", 1, lambda r: r.figure("pm_g_deg"), load)
        add("Gain margin", f"{current}, probe at FB", "dB", "loop", 1, lambda r: r.figure("gm_fb_db"), load)
        add("Gain margin", f"{current}, probe at G", "dB", "loop", 1, lambda r: r.figure("gm_g_db"), load)
        add("Unity-gain frequency", f"{current}, probe at FB", "MHz", "loop", 2,
            lambda r: r.figure("ugf_fb") / 1e6, load)
    for load, current in LOADS.items():
        for frequency, label in (("100hz", "100 Hz"), ("10khz", "10 kHz"), ("1mhz", "1 MHz")):
            add("Supply rejection", f"{label}, {current}, corner's supply", "dB", "rejection", 1,
                lambda r, load=load, frequency=frequency: r.figure(f"psr_{load}_{frequency}_db"))
    for load, current in LOADS.items():
        add("Supply rejection", f"10 kHz, {current}, 1.8 V", "dB", "rejection_1v8", 1,
            lambda r, load=load: r.figure(f"psr_{load}_10khz_db"))
    add("Undershoot", "0.5 to 10 mA in 1 us into 1 nF", "mV", "step", 1, lambda r: r.figure("undershoot_mv"))
    add("Overshoot", "10 to 0.5 mA in 1 us into 1 nF", "mV", "step", 1, lambda r: r.figure("overshoot_mv"))
    for load, current in LOADS.items():
        add("Start-up time", f"from the start of a 10 us supply ramp until VOUT stays within 1 %, {current}",
            "us", "startup", 1, lambda r, load=load: settle_time(r, load) * 1e6)
        add("Start-up peak", f"highest VOUT during the same start-up, {current}", "V", "startup", 4,
            lambda r, load=load: r.figure(f"peak_{load}_v"))
    add("Start-up peak", "10 us supply ramp, no load", "V", "startup", 4, lambda r: r.figure("peak_open_v"))
    add("Start-up peak", "1 us supply ramp, no load", "V", "startup", 4, lambda r: r.figure("peak_fast_open_v"))
    add("Start-up peak", "1 us supply ramp, 0.5 mA", "V", "startup", 4, lambda r: r.figure("peak_fast_light_v"))
    for load, current in (("heavy", "10 mA"), ("light", "0.5 mA")):
        add("Output noise density", f"1 kHz, {current}", "nV/√Hz", "noise", 0,
            lambda r, load=load: r.figure(f"noise_{load}_1khz_nv"))
        add("Output noise density", f"100 kHz, {current}", "nV/√Hz", "noise", 0,
            lambda r, load=load: r.figure(f"noise_{load}_100khz_nv"))
        add("Output noise", f"10 Hz to 100 kHz, {current}", "uV rms", "noise", 1,
            lambda r, load=load: r.figure(f"noise_{load}_uv"))
    steps = lambda r: r.figures.get("step_mv", [])  # noqa: E731
    for run in (runs[("trimsteps", corner)][""] for corner in CORNERS):
        if len(steps(run)) != 62 or len(run.figures.get("span_mv", [])) != 4:
            raise RunError(f"{run.folder}/run.log: not 62 trim steps and 4 spans")
    add("Trim step, smallest", "reference 0.582 and 0.618 V, 0.5 mA", "mV", "trimsteps", 2,
        lambda r: min(steps(r)))
    add("Trim step, largest", "reference 0.582 and 0.618 V, 0.5 mA", "mV", "trimsteps", 2,
        lambda r: max(steps(r)))
    add("Trim span about midscale, smaller side", "reference 0.582 and 0.618 V, 0.5 mA", "mV", "trimsteps", 1,
        lambda r: min(r.figures.get("span_mv", [])))
    return rows


def cross_checks(runs):
    """Operating points that two benches reach the same way must agree."""
    for corner in CORNERS:
        dc = runs[("dc", corner)][""]
        pairs = [
            (runs[("noise", corner)][""].figure("vout_light_v"), dc.figure("vout_v", 0), "noise, 0.5 mA"),
            (runs[("noise", corner)][""].figure("vout_heavy_v"), dc.figure("vout_v", 1), "noise, 10 mA"),
            (runs[("loadline", corner)][""].figure("vout_light_v"), dc.figure("vout_v", 0), "loadline, 0.5 mA"),
            (runs[("loadline", corner)][""].figure("vout_heavy_v"), dc.figure("vout_v", 1), "loadline, 10 mA"),
            (runs[("startup", corner)][""].figure("vout_light_v"), dc.figure("vout_v", 0), "startup, 0.5 mA"),
        ]
        for value, reference, where in pairs:
            if abs(value - reference) > 1e-3:
                raise RunError(f"{corner}: {where} gives {value:.4f} V against {reference:.4f} V from dc")
        noise = runs[("noise", corner)][""]
        for load in LOADS:
            frequency = noise.curve(f"noise_{load}.dat")[:, 0]
            if len(frequency) != 81 or abs(frequency[40] / 1e3 - 1) > 1e-6 or abs(frequency[80] / 1e5 - 1) > 1e-6:
                raise RunError(f"{noise.folder}: points 40 and 80 of the noise sweep are not 1 and 100 kHz")


def caption(figure, runs, name, corners=CORNERS, note=""):
    sources = {run.source for corner in corners for run in runs[(name, corner)].values()}
    netlist = "extracted core" if sources == {"extracted"} else "schematic"
    text = f"{run_name(name)}\nCORNER {', '.join(corners)}; {netlist}" + (f"; {note}" if note else "")
    figure.text(0.01, 0.01, text, fontsize=7, color="dimgray")


def save(figure, name):
    IMAGES.mkdir(parents=True, exist_ok=True)
    figure.savefig(IMAGES / name, dpi=100)
    plt.close(figure)


def plot_step(runs):
    figure, axes = plt.subplots(figsize=(8, 5))
    for corner in CORNERS:
        curve = runs[("step", corner)][""].curve("step.dat")
        axes.plot(curve[:, 0] * 1e6, curve[:, 1], color=COLOURS[corner], linewidth=1, label=corner)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("VOUT (V)")
    axes.set_title("Load step 0.5 to 10 mA and back, 1 us edges at 5 and 16 us, 1 nF")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.subplots_adjust(bottom=0.16)
    caption(figure, runs, "step")
    save(figure, "datasheet_step.png")


def plot_loop(runs, rows):
    margins = {corner: min(row.values[corner] for row in rows if row.parameter == "Phase margin")
               for corner in CORNERS}
    worst = min((corner for corner in CORNERS if corner != "tt"), key=margins.get)
    figure, axes = plt.subplots(2, 2, figsize=(8, 5), sharex=True)
    for column, (probe, name) in enumerate((("fb", "FB"), ("g", "G"))):
        for corner, style in (("tt", "-"), (worst, "--")):
            for load, colour in (("light", "tab:blue"), ("heavy", "tab:red")):
                curve = runs[("loop", corner)][load].curve(f"loop_{probe}.dat")
                label = f"{corner}, {LOADS[load]}"
                axes[0, column].semilogx(curve[:, 0], 20 * np.log10(curve[:, 1]), style, color=colour,
                                         linewidth=1, label=label)
                axes[1, column].semilogx(curve[:, 0], curve[:, 2] - 180, style, color=colour, linewidth=1)
        axes[0, column].set_title(f"Loop gain, probe at {name}", fontsize=10)
        axes[0, column].axhline(0, color="gray", linewidth=0.5)
        axes[1, column].axhline(-180, color="gray", linewidth=0.5)
        axes[0, column].set_ylim(-60, 90)
        axes[1, column].set_ylim(-360, 0)
        axes[1, column].set_xlabel("frequency (Hz)")
        for row in axes[:, column]:
            row.grid(alpha=0.3)
    axes[0, 0].set_ylabel("gain (dB)")
    axes[1, 0].set_ylabel("phase (deg)")
    axes[0, 1].legend(fontsize=7)
    figure.subplots_adjust(bottom=0.18, hspace=0.15, left=0.09, right=0.98, top=0.93)
    caption(figure, runs, "loop", ["tt", worst], f"{worst} has the least phase margin of the other corners")
    save(figure, "datasheet_loop.png")


def plot_rejection(runs):
    figure, axes = plt.subplots(figsize=(8, 5))
    for corner in CORNERS:
        for load, style in (("heavy", "-"), ("light", "--")):
            curve = runs[("rejection", corner)][""].curve(f"rejection_{load}.dat")
            axes.semilogx(curve[:, 0], curve[:, 1], style, color=COLOURS[corner], linewidth=1,
                          label=f"{corner}, {LOADS[load]}")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("supply rejection (dB)")
    axes.set_title("Supply rejection at the corner's supply, 10 mA solid, 0.5 mA dashed")
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=7, ncol=2)
    figure.subplots_adjust(bottom=0.16)
    caption(figure, runs, "rejection")
    save(figure, "datasheet_rejection.png")


def plot_trim(runs):
    figure, axes = plt.subplots(figsize=(8, 5))
    axes.axhspan(1.379, 1.421, color="gray", alpha=0.15, label="1.379 to 1.421 V")
    for corner in CORNERS:
        for reference, style in (("0.582", "--"), ("0.618", "-")):
            curve = runs[("trimsteps", corner)][""].curve(f"trim_{reference}.dat")
            if len(curve) != 32:
                raise RunError(f"trimsteps {corner}: {len(curve)} codes")
            axes.plot(curve[:, 0], curve[:, 1], style, marker=".", markersize=3, color=COLOURS[corner],
                      linewidth=1, label=f"{corner}, VREF {reference} V")
    axes.set_xlabel("trim code")
    axes.set_ylabel("VOUT (V)")
    axes.set_title("Output against trim code at both ends of the reference spread, 0.5 mA")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.subplots_adjust(bottom=0.16)
    caption(figure, runs, "trimsteps")
    save(figure, "datasheet_trim.png")


def plot_startup(runs):
    figure, axes = plt.subplots(figsize=(8, 5))
    corners = {corner["name"]: corner for corner in tomllib.loads(Path(LIMITS).read_text())["corner"]}
    high = corners["tt"]["vdd"]
    axes.plot([0, 10, 110], [0, high, high], color="gray", linewidth=1, label="VS, as the bench applies it")
    for load, colour in (("light", "tab:blue"), ("heavy", "tab:red")):
        run = runs[("startup", "tt")][""]
        curve = run.curve(f"startup_{load}.dat")
        settled = settle_time(run, load) * 1e6
        axes.plot(curve[:, 0] * 1e6, curve[:, 1], color=colour, linewidth=1,
                  label=f"VOUT, {LOADS[load]}, within 1 % from {settled:.1f} us")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("voltage (V)")
    axes.set_title("Start-up from a 10 us supply ramp, tt")
    axes.set_xlim(0, 40)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, loc="lower right")
    figure.subplots_adjust(bottom=0.16)
    caption(figure, runs, "startup", ["tt"])
    save(figure, "datasheet_startup.png")


def plot_load(runs):
    figure, (whole, band) = plt.subplots(1, 2, figsize=(8, 5))
    for corner in CORNERS:
        run = runs[("loadline", corner)][""]
        light, heavy = run.curve("loadline_light.dat"), run.curve("loadline_heavy.dat")
        load = np.concatenate([light[:, 0], heavy[1:, 0]])
        vout = np.concatenate([light[:, 1], heavy[1:, 1]])
        whole.plot(load, vout, color=COLOURS[corner], linewidth=1, marker=".", markersize=3, label=corner)
        band.plot(load, vout, color=COLOURS[corner], linewidth=1, marker=".", markersize=3)
    for axes in (whole, band):
        axes.axhspan(1.379, 1.421, color="gray", alpha=0.15)
        axes.set_xlabel("load (mA)")
        axes.grid(alpha=0.3)
    whole.set_ylabel("VOUT (V)")
    whole.set_title("No load to 10 mA", fontsize=10)
    band.set_xlim(0, 1)
    band.set_ylim(1.37, 1.43)
    band.set_title("Light load, regulation band shaded", fontsize=10)
    whole.legend(fontsize=8)
    figure.subplots_adjust(bottom=0.18, wspace=0.3)
    caption(figure, runs, "loadline")
    save(figure, "datasheet_load.png")


def plot_noise(runs):
    figure, axes = plt.subplots(figsize=(8, 5))
    for corner in CORNERS:
        for load, style in (("heavy", "-"), ("light", "--")):
            curve = runs[("noise", corner)][""].curve(f"noise_{load}.dat")
            axes.loglog(curve[:, 0], curve[:, 1], style, color=COLOURS[corner], linewidth=1,
                        label=f"{corner}, {LOADS[load]}")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output noise (nV/√Hz)")
    axes.set_title("Output noise density, reference noiseless, 10 mA solid, 0.5 mA dashed")
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=7, ncol=2)
    figure.subplots_adjust(bottom=0.16)
    caption(figure, runs, "noise")
    save(figure, "datasheet_noise.png")


def list_table(title, header, body, widths=None):
    lines = [f".. list-table:: {title}", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    lines.append("")
    for cells in [header, *body]:
        for index, cell in enumerate(cells):
            lines.append(f"   {'*' if index == 0 else ' '} - {cell}")
    return lines + [""]


def noise_check(runs):
    rows, unit, leader = [], {}, set()
    for corner in CORNERS:
        run = runs[("noise", corner)][""]
        shares = noise_shares(run, "heavy")
        leader.add("flicker" if shares["amplifier_flicker"] > shares["ladder"] else "ladder")
        unit[corner] = run.figure("ladder_unit_heavy_1khz_nv")
        rows.append([corner, f"{shares['total']:.1f}", f"{shares['ladder']:.1f}", f"{shares['bias']:.2f}",
                     f"{shares['amplifier']:.1f}", f"{shares['amplifier_flicker']:.1f}", f"{unit[corner]:.2f}"])
    expected = math.sqrt(4 * BOLTZMANN * 300.15 * LADDER_UNIT_OHM) * 1e9
    if abs(unit["tt"] / expected - 1) > 0.05:
        raise RunError(f"noise tt: top ladder unit gives {unit['tt']:.2f} nV/√Hz, 4kTR gives {expected:.2f}")
    text = [
        "The resistors' noise was checked at every corner before the noise figures were taken. Each noise",
        "run writes the integrated contribution of every device, and the table below sums the ladder's and",
        "the bias block's res_high_po resistors from it. The script stops if either sum is zero. The top",
        "unit of the ladder sits inside the loop with a gain of one to the output, so its density at 1 kHz",
        f"must be the thermal noise of its {LADDER_UNIT_OHM} ohm at tt. It is {unit['tt']:.2f} nV/√Hz there, and",
        f"4kTR at 27 C gives {expected:.2f} nV/√Hz.",
    ]
    if leader == {"flicker"}:
        text += ["At every corner the flicker noise of the amplifier's transistors outweighs the whole ladder."]
    elif leader == {"ladder"}:
        text += ["At every corner the ladder outweighs the flicker noise of the amplifier's transistors."]
    text += [""]
    return text + list_table(
        "Output noise from 10 Hz to 100 kHz at 10 mA by source, uV rms (noise)",
        ["Corner", "Total", "Ladder resistors", "Bias resistors", "Amplifier transistors",
         "Their flicker noise", "Top ladder unit at 1 kHz (nV/√Hz)"], rows)


def limit_text(spec):
    parts = [f"at least {spec['min']:g}" if "min" in spec else "", f"at most {spec['max']:g}" if "max" in spec else ""]
    return " and ".join(part for part in parts if part)


def signoff_table():
    values = SIGNOFF / "spec" / "values.csv"
    if not values.exists():
        return ["The specification's rows are not tabled here, because build/signoff/nelvo/spec/values.csv",
                f"did not exist when the script last ran. ``signoff run {CONFIG}`` writes it.", ""]
    with values.open() as handle:
        found = list(csv.DictReader(handle))
    columns = {"row", "where", "value", "unit", "netlist"}
    if not found or not columns <= set(found[0]):
        raise RunError(f"{values}: columns {sorted(found[0]) if found else 'none'}, expected {sorted(columns)}")
    specs = {spec["name"]: spec for spec in tomllib.loads(Path(LIMITS).read_text())["spec"]}
    verdict = ""
    report = SIGNOFF / "report.json"
    if report.exists():
        verdict = json.loads(report.read_text()).get("verdict", "")
    body, order = [], []
    for entry in found:
        if entry["row"] not in order:
            order.append(entry["row"])
    for name in order:
        entries = [entry for entry in found if entry["row"] == name]
        numbers = [(float(entry["value"]), entry["where"]) for entry in entries]
        spec = specs.get(name, {})
        limit = limit_text(spec)
        held = all(("min" not in spec or value >= spec["min"]) and ("max" not in spec or value <= spec["max"])
                   for value, _ in numbers)
        status = ("met" if held else "missed") + (", stretch" if spec.get("stretch") else "")
        low, high = min(numbers), max(numbers)
        netlists = ", ".join(sorted({entry["netlist"] for entry in entries}))
        body.append([spec.get("about", name), limit, f"{low[0]:.4g} ({low[1]})", f"{high[0]:.4g} ({high[1]})",
                     entries[0]["unit"], status, netlists])
    for name, spec in specs.items():
        if name not in order:
            body.append([spec.get("about", name), limit_text(spec), "", "", spec.get("unit", ""),
                         "no value in the run", ""])
    intro = [f"The rows of the specification as the last ``signoff run {CONFIG}`` left them in",
             "build/signoff/nelvo/spec/values.csv" + (f". That run ended {verdict}." if verdict else "."),
             "The netlist column is copied from that file, which calls the transistor netlists schematic",
             "although the drawn core in them is extracted from its layout.", ""]
    return intro + list_table("Specification rows (signoff run)",
                              ["Row", "Limit", "Least", "Greatest", "Unit", "Status", "Netlist"], body)


def write_tables(runs, rows):
    lines = [f".. generated by scripts/datasheet.py with ``{COMMAND}``, edit the script and rerun it", "",
             "Each figure below was taken at the five corners of the specification from",
             f"``{run_name('RUN')}``, where RUN is the run column. The loop run adds",
             f"``--at {RUNS['loop'][1]}`` and the rejection_1v8 run ``--at {RUNS['rejection_1v8'][1]}``",
             "to the rejection bench. Typ is tt, and min and max name the corners where they fall. Extracted",
             "means that the drawn core (nelvo_ea, nelvo_buf, nelvo_sre) was simulated as extracted from its",
             "layout, and the bias, pass array, ladder and clamp from their schematics. The noise is taken with the",
             "reference and its 20 kohm source resistance noiseless.", ""]
    body = [[row.parameter, row.condition, *row.cells(), row.unit, row.source, row.bench] for row in rows]
    lines += list_table("Electrical characteristics",
                        ["Parameter", "Condition", "Min", "Typ", "Max", "Unit", "Source", "Run"], body,
                        [16, 30, 12, 8, 12, 7, 8, 7])
    lines += noise_check(runs)
    lines += signoff_table()
    TABLES.write_text("\n".join(lines).rstrip() + "\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=os.cpu_count(), help="signoff sim runs at a time")
    parser.add_argument("--from-runs", action="store_true", help=f"read the runs already in {OUT}")
    options = parser.parse_args()
    runs = simulate_all(options.jobs, not options.from_runs)
    try:
        cross_checks(runs)
        rows = figures(runs)
        plot_step(runs)
        plot_loop(runs, rows)
        plot_rejection(runs)
        plot_trim(runs)
        plot_startup(runs)
        plot_load(runs)
        plot_noise(runs)
        write_tables(runs, rows)
    except RunError as error:
        sys.exit(f"datasheet: {error}")
    print(f"datasheet: {TABLES} and {len(list(IMAGES.glob('datasheet_*.png')))} plots in {IMAGES}")


if __name__ == "__main__":
    main()
