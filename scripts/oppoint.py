#!/usr/bin/env python3
import argparse
import math
import re
import subprocess
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gmid  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SUPPLY = {"tt": 1.80, "ss": 1.65, "ff": 1.95, "sf": 1.65, "fs": 1.95}
BLOCKS = {
    "xcore.xea": "nelvo_ea",
    "xcore.xbuf": "nelvo_buf",
    "xcore.xsre": "nelvo_sre",
    "xpass": "nelvo_pass",
    "xbias": "nelvo_bias",
    "xclamp": "nelvo_clamp",
}
CELLS = ("nelvo_bias", "nelvo_ea", "nelvo_buf", "nelvo_sre", "nelvo_pass", "nelvo_ladder", "nelvo_clamp", "nelvo_core",
         "nelvo")
QUANTITIES = ("id", "gm", "vds", "vdsat")
NODES = ("vout", "xdut.g", "xdut.a", "xdut.xcore.sns", "xdut.xcore.xea.f1", "xdut.xcore.xea.f2",
         "xdut.xcore.xea.tail", "xdut.fb")
_DEVICE = re.compile(r"^(X\w+)\s+\S+\s+\S+\s+\S+\s+\S+\s+(sky130_fd_pr__\w*fet\w*)")
_VALUE = re.compile(r"^@m\.xdut\.(\S+)\s*=\s*(\S+)\s*$")
_NODE = re.compile(r"^v\((\S+)\)\s*=\s*(\S+)\s*$")


class OperatingPointError(Exception):
    pass


def devices():
    found = []
    for path, cell in BLOCKS.items():
        for line in (ROOT / "cells" / f"{cell}.spice").read_text().splitlines():
            match = _DEVICE.match(line)
            if not match:
                continue
            # one finger group of the pass array stands for all twenty
            if cell == "nelvo_pass" and match.group(1) not in ("XP1", "XREP"):
                continue
            found.append((f"{path}.{match.group(1).lower()}", match.group(2)))
    return found


def deck(corner, load, supply, listed, temperature=None):
    lines = ["nelvo operating point", *gmid.model_header(corner, temperature), f".param vdd={supply}"]
    lines += [f".include {ROOT / 'cells' / cell}.spice" for cell in CELLS]
    lines += [
        "vs vsup 0 {vdd}",
        "rs vsup vin 0.1",
        "vr vrefs 0 0.6",
        "rr vrefs vref 20k",
        "rt4 vsup t4 1k",
        *(f"rt{bit} t{bit} 0 1k" for bit in range(4)),
        "xdut vin 0 vout vref t4 t3 t2 t1 t0 ret nelvo",
        "cl vout 0 1n",
        f"il vout 0 {load}",
        ".control",
        "set num_threads=1",
        "op",
        *(f"print @m.xdut.{name}.m{model}[{quantity}]" for name, model in listed for quantity in QUANTITIES),
        *(f"print v({node})" for node in NODES),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def number(line, word):
    try:
        value = float(word)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise OperatingPointError(f"unreadable value in {line!r}")
    return value


def parse(text, listed):
    values = {}
    for line in text.splitlines():
        match = _VALUE.match(line.strip())
        if match:
            values[match.group(1)] = number(line.strip(), match.group(2))
    rows = []
    for name, model in listed:
        try:
            current, gm, vds, vdsat = (values[f"{name}.m{model}[{quantity}]"] for quantity in QUANTITIES)
        except KeyError as missing:
            raise OperatingPointError(f"no value for {missing}") from None
        current = abs(current)
        rows.append((name, current, gm / current if current else 0.0, abs(vds), abs(vdsat)))
    return rows


def nodes(text):
    found = {}
    for line in text.splitlines():
        match = _NODE.match(line.strip())
        if match:
            found[match.group(1)] = number(line.strip(), match.group(2))
    missing = [node for node in NODES if node not in found]
    if missing:
        raise OperatingPointError(f"no value for {', '.join(missing)}")
    return {node: found[node] for node in NODES}


def main():
    parser = argparse.ArgumentParser(description="saturation margins of the regulator's devices")
    parser.add_argument("corner", choices=sorted(gmid.CORNERS) + sorted(gmid.ALIASES))
    parser.add_argument("load", type=float, help="load current in A")
    parser.add_argument("--vin", type=float)
    parser.add_argument("--temp", type=float)
    arguments = parser.parse_args()
    corner = gmid.ALIASES.get(arguments.corner, arguments.corner)
    supply = arguments.vin or SUPPLY[corner]
    listed = devices()
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "oppoint.sp"
        path.write_text(deck(corner, arguments.load, supply, listed, arguments.temp))
        # the kit bins by finger width only in this mode, which must be set before parsing
        (Path(folder) / ".spiceinit").write_text("set ngbehavior=hsa\n")
        run = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder)
    if run.returncode or re.search(r"error|fatal|aborted|singular|transient op", run.stdout + run.stderr, re.I):
        sys.exit(f"ngspice failed:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    try:
        rows = parse(run.stdout, listed)
        voltages = nodes(run.stdout)
    except OperatingPointError as error:
        sys.exit(str(error))
    for node, volts in voltages.items():
        print(f"{node:24s} {volts:9.4f} V")
    print(f"{'device':24s} {'id uA':>9s} {'gm/id':>6s} {'vds':>6s} {'vdsat':>6s} {'margin':>7s}")
    for name, current, gm_id, vds, vdsat in rows:
        flag = "  triode" if vds < vdsat else ""
        print(f"{name:24s} {current * 1e6:9.2f} {gm_id:6.1f} {vds:6.3f} {vdsat:6.3f} {vds - vdsat:+7.3f}{flag}")


if __name__ == "__main__":
    main()
