#!/usr/bin/env python3
import argparse
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "gmid"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"

DEVICES = {
    "nfet_01v8": ("n", (0.35, 0.5, 1.0, 2.0)),
    "nfet_01v8_lvt": ("n", (0.5, 1.0, 2.0)),
    "pfet_01v8": ("p", (0.35, 0.5, 1.0, 2.0)),
    "pfet_01v8_lvt": ("p", (0.35, 0.5, 1.0, 2.0)),
}

# name: process, temperature, passive parameters, rescap pair
CORNERS = {
    "tt": ("tt", 27, ("nom", "nom"), "res_typical__cap_typical"),
    "ss": ("ss", -20, ("high", "high"), "res_high__cap_high"),
    "ff": ("ff", 85, ("low", "low"), "res_low__cap_low"),
    "sf": ("sf", -20, ("low", "low"), "res_low__cap_low"),
    "fs": ("fs", 85, ("high", "high"), "res_high__cap_high"),
}
ALIASES = {"ss_cold": "ss", "ff_hot": "ff", "sf_cold": "sf", "fs_hot": "fs"}

# the kit bins its models by finger width, and narrower fingers carry tens of percent
# more current per um than the 10 um default, so sweep the width a design uses with --width
WIDTH = 10.0
VDS = 0.4
VGS_MAX = 1.8
VGS_STEP = 0.01
POINTS = int(round(VGS_MAX / VGS_STEP)) + 1
COLUMNS = ("l_um", "vgs_v", "id_per_um", "gm_id", "gm_gds", "cgg_per_um", "ft_hz", "vth_v", "vdsat_v")
QUANTITIES = ("id", "gm", "gds", "cgg", "vth", "vdsat")
JOBS = 4


def model_header(corner, temperature=None):
    process, corner_temperature, (res, cap), rescap = CORNERS[corner]
    temperature = corner_temperature if temperature is None else temperature
    lines = [
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
    ]
    files = [
        f"continuous/parameters_fet_{process}.spice",
        f"continuous/parameters_res_{res}.spice",
        f"continuous/parameters_cap_{cap}.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        "continuous/models_bjt.spice",
        "continuous/models_diodes.spice",
        "continuous/models_resistors.spice",
        "continuous/models_capacitors.spice",
        f"corners/{process}.spice",
        f"corners/{process}/specialized_cells.spice",
        f"rescap/{rescap}.spice",
        f"rescap/{rescap}__lin.spice",
    ]
    for name in files:
        path = KIT / name
        if not path.is_file():
            raise FileNotFoundError(f"kit file missing: {path}")
        lines.append(f".include {path}")
    lines.append(f".temp {temperature}")
    return lines


def probe(index, cell, quantity):
    return f"@m.xm{index}.msky130_fd_pr__{cell}[{quantity}]"


def stem(device, corner, width):
    suffix = "" if width == WIDTH else f"_w{width:g}"
    return f"{device}_{corner}{suffix}"


def write_deck(device, corner, width):
    polarity, lengths = DEVICES[device]
    sign = 1 if polarity == "n" else -1
    junction = 0.29 * width
    perimeter = 2 * (width + 0.29)
    name = stem(device, corner, width)
    lines = [f"gm/ID sweep of {device} at {corner}, W = {width:g} um"]
    lines += model_header(corner)
    lines += ["vg g 0 0", f"vd d 0 {sign * VDS}"]

    # one instance a length, all on the same gate and drain
    for index, length in enumerate(lengths):
        lines.append(
            f"xm{index} d g 0 0 sky130_fd_pr__{device} w={width:g} l={length} "
            f"ad={junction:.3f} as={junction:.3f} pd={perimeter:.3f} ps={perimeter:.3f}"
        )

    saves = [probe(i, device, q) for i in range(len(lengths)) for q in QUANTITIES]
    aliases = [f"{q}{i}" for i in range(len(lengths)) for q in QUANTITIES]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    lines.append("save v(g) " + " ".join(saves))
    lines.append(f"dc vg 0 {sign * VGS_MAX} {sign * VGS_STEP}")
    lines += [f"let {alias} = {vector}" for alias, vector in zip(aliases, saves)]
    lines.append(f"wrdata {name}.dat " + " ".join(aliases))
    lines += [".endc", ".end", ""]
    path = OUT / f"{name}.sp"
    path.write_text("\n".join(lines))
    return path, aliases


def read_sweep(name, names):
    path = OUT / f"{name}.dat"
    with path.open() as handle:
        header = handle.readline().split()
        data = np.loadtxt(handle, ndmin=2)
    if header[1:] != names or data.shape != (POINTS, len(names) + 1):
        raise RuntimeError(f"{path}: unexpected layout {header[:3]}... {data.shape}")
    if not np.all(np.isfinite(data)):
        raise RuntimeError(f"{path}: non-finite values")
    return data


def tabulate(device, data, width):
    _, lengths = DEVICES[device]
    vgs = np.abs(data[:, 0])
    rows = []
    for index, length in enumerate(lengths):
        block = np.abs(data[:, 1 + index * len(QUANTITIES): 1 + (index + 1) * len(QUANTITIES)])
        current, gm, gds, cgg, vth, vdsat = block.T
        check_gm(device, length, vgs, current, gm, vth)
        with np.errstate(divide="ignore", invalid="ignore"):
            table = np.column_stack([
                np.full_like(vgs, length),
                vgs,
                current / width,
                gm / current,
                gm / gds,
                cgg / width,
                gm / (2 * math.pi * cgg),
                vth,
                vdsat,
            ])
        rows.append(table)
    return np.vstack(rows)


def check_gm(device, length, vgs, current, gm, vth):
    # the model's gm must match the slope of its own drain current, else a wrong quantity was read
    index = int(np.argmin(np.abs(vgs - vth - 0.25)))
    index = min(max(index, 1), len(vgs) - 2)
    slope = (current[index + 1] - current[index - 1]) / (vgs[index + 1] - vgs[index - 1])
    if abs(slope / gm[index] - 1) > 0.02:
        raise RuntimeError(f"{device} L={length}: gm {gm[index]:.4g} against dI/dV {slope:.4g}")


def sweep_one(device, corner, width):
    deck, names = write_deck(device, corner, width)
    name = stem(device, corner, width)
    log = OUT / f"{name}.log"
    data_file = OUT / f"{name}.dat"
    data_file.unlink(missing_ok=True)
    with log.open("w") as handle:
        result = subprocess.run(
            ["ngspice", "-D", "ngbehavior=hsa", "-D", "ng_nomodcheck", "-b", deck.name],
            cwd=OUT, stdout=handle, stderr=subprocess.STDOUT, timeout=300,
        )
    if result.returncode != 0 or not data_file.is_file():
        raise RuntimeError(f"ngspice failed on {deck}, see {log}")
    table = tabulate(device, read_sweep(name, names), width)
    csv = OUT / f"{name}.csv"
    np.savetxt(csv, table, delimiter=",", header=",".join(COLUMNS), comments="", fmt="%.6g")
    return csv


def sweep_all(width):
    OUT.mkdir(parents=True, exist_ok=True)
    jobs = [(device, corner, width) for device in DEVICES for corner in CORNERS]
    failures = 0
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        futures = {pool.submit(sweep_one, *job): job for job in jobs}
        for future, (device, corner, _) in futures.items():
            try:
                print(f"wrote {future.result().relative_to(ROOT)}")
            except Exception as error:
                failures += 1
                print(f"error: {device} {corner}: {error}", file=sys.stderr)
    return 1 if failures else 0


def load_table(device, corner, length, width):
    device = device.removeprefix("sky130_fd_pr__")
    corner = ALIASES.get(corner, corner)
    if device not in DEVICES or corner not in CORNERS:
        raise SystemExit(f"error: unknown device or corner: {device} {corner}")
    path = OUT / f"{stem(device, corner, width)}.csv"
    if not path.is_file():
        raise SystemExit(f"error: {path.relative_to(ROOT)} missing, run the sweep first")
    table = np.genfromtxt(path, delimiter=",", names=True)
    rows = table[np.isclose(table["l_um"], length)]
    if rows.size == 0:
        lengths = ", ".join(f"{value:g}" for value in sorted(set(table["l_um"])))
        raise SystemExit(f"error: L={length} not swept for {device}, choose from {lengths}")
    return rows


def vgs_at_gmid(rows, target):
    # gm/ID falls monotonically above its weak-inversion peak, so invert only that branch
    peak = int(np.nanargmax(rows["gm_id"]))
    branch = rows[peak:]
    gmid = branch["gm_id"]
    if not (gmid[-1] <= target <= gmid[0]):
        raise SystemExit(f"error: gm/ID {target} outside {gmid[-1]:.2f} to {gmid[0]:.2f}")
    return float(np.interp(target, gmid[::-1], branch["vgs_v"][::-1]))


def point_at_vgs(rows, vgs):
    grid = rows["vgs_v"]
    if not (grid[0] <= vgs <= grid[-1]):
        raise SystemExit(f"error: vgs {vgs} outside {grid[0]} to {grid[-1]}")
    point = {name: float(np.interp(vgs, grid, rows[name])) for name in COLUMNS}
    point["id_per_um"] = float(np.exp(np.interp(vgs, grid, np.log(rows["id_per_um"]))))
    return point


def lookup(arguments):
    rows = load_table(arguments.device, arguments.corner, arguments.length, arguments.width)
    vgs = arguments.vgs if arguments.gmid is None else vgs_at_gmid(rows, arguments.gmid)
    point = point_at_vgs(rows, vgs)
    print(f"vgs_v = {point['vgs_v']:.4f}")
    print(f"gm_id = {point['gm_id']:.3f}")
    print(f"id_per_um = {point['id_per_um']:.4e}")
    print(f"gm_gds = {point['gm_gds']:.2f}")
    print(f"ft_hz = {point['ft_hz']:.4e}")
    print(f"cgg_per_um = {point['cgg_per_um']:.4e}")
    print(f"vth_v = {point['vth_v']:.4f}")
    print(f"vdsat_v = {point['vdsat_v']:.4f}")
    return 0


def main():
    parser = argparse.ArgumentParser(description="gm/ID tables of the sky130 core devices")
    parser.add_argument("--width", type=float, default=WIDTH, help="finger width in um (default 10)")
    commands = parser.add_subparsers(dest="command")
    query = commands.add_parser("lookup", help="interpolate one operating point")
    query.add_argument("device", help="e.g. pfet_01v8_lvt")
    query.add_argument("corner", help="tt, ss or ff")
    query.add_argument("length", type=float, help="L in um")
    target = query.add_mutually_exclusive_group(required=True)
    target.add_argument("--gmid", type=float, help="gm/ID in 1/V")
    target.add_argument("--vgs", type=float, help="|VGS| in V")
    query.add_argument("--width", type=float, default=argparse.SUPPRESS, help="finger width in um")
    arguments = parser.parse_args()
    if arguments.command == "lookup":
        return lookup(arguments)
    return sweep_all(arguments.width)


if __name__ == "__main__":
    sys.exit(main())
