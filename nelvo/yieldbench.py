import os
import sys
from dataclasses import dataclass

import numpy

from nelvo import mismatch, model, trim
from nelvo.harness import REFERENCE_V, TRIM_BITS, BenchError, run_ngspice, settings
from nelvo.trimbench import (CODES, LOADS_A, REFERENCE_SPREAD, SUPPLIES_V, TEMPERATURES_C, TRIM_LOAD_A, TRIM_TEMP_C,
                             TRIM_VIN_V)

DRAWS = 500
SEED = 7
READING_ERROR_V = 0.001

TARGET_V = trim.TARGET_V
WINDOW_V = 0.021


@dataclass(frozen=True)
class Draw:
    vref: float
    vos: float
    rload: float
    errors: tuple


def draw_parts(parameters, spread, count=DRAWS, seed=SEED):
    # The load shift is the input-referred change from 0.5 to 10 mA, so it
    # enters the model as a change of rload over that span.
    generator = numpy.random.default_rng(seed)
    span = LOADS_A[1] - LOADS_A[0]
    vrefs = REFERENCE_V * (1 + generator.uniform(-REFERENCE_SPREAD, REFERENCE_SPREAD, count))
    offsets = generator.normal(0.0, spread.offset_v, count)
    shifts = generator.normal(0.0, spread.load_v, count)
    errors = generator.uniform(-READING_ERROR_V, READING_ERROR_V, (count, len(CODES)))
    return [Draw(float(vref), parameters.vos + float(offset), parameters.rload - float(shift) / span,
                 tuple(float(error) for error in row))
            for vref, offset, shift, row in zip(vrefs, offsets, shifts, errors)]


def _parts(parameters, draws, trim_nodes):
    lines = []
    for index, part in enumerate(draws):
        lines.append(f"VR{index} vref{index} 0 {part.vref:.9g}")
        nodes = ["vin", "0", f"out{index}", f"vref{index}", *trim_nodes(index), "0"]
        lines.append(model.instance_line(f"N{index}", nodes, parameters, vos=part.vos, rload=part.rload))
        lines.append(f"G{index} out{index} 0 load 0 1")
    return lines


def code_deck(parameters, draws):
    # every part at every code, the code swept on the trim pins
    lines = ["nelvo yield, readings at every code", *model.load_lines(),
             f"VS vin 0 {TRIM_VIN_V}", f"VL load 0 {TRIM_LOAD_A}", "VC code 0 16"]
    for bit in TRIM_BITS:
        weight = 2 ** bit
        lines.append(f"B{bit} pin{bit} 0 V = V(vin)*(floor((V(code) + 0.5)/{weight}) - 2*floor((V(code) + 0.5)/{2 * weight}))")
    lines += _parts(parameters, draws, lambda index: [f"pin{bit}" for bit in TRIM_BITS])
    lines += [".control", "set num_threads=1", f"option temp={TRIM_TEMP_C:g}",
              f"dc VC {CODES.start} {CODES.stop - 1} 1",
              "wrdata codes.txt " + " ".join(f"v(out{index})" for index in range(len(draws))),
              ".endc", ".end", ""]
    return "\n".join(lines)


def condition_deck(parameters, draws, codes):
    def pins(index):
        return ["vin" if codes[index] >> bit & 1 else "0" for bit in TRIM_BITS]

    lines = ["nelvo yield, trimmed parts over supply, temperature and load", *model.load_lines(),
             f"VS vin 0 {TRIM_VIN_V}", f"VL load 0 {LOADS_A[0]}"]
    lines += _parts(parameters, draws, pins)
    lines += [".control", "set num_threads=1"]
    outputs = " ".join(f"v(out{index})" for index in range(len(draws)))
    for number, (vin, temp) in enumerate((vin, temp) for vin in SUPPLIES_V for temp in TEMPERATURES_C):
        lines += [f"alter VS dc={vin:g}", f"option temp={temp:g}",
                  f"dc VL {LOADS_A[0]:g} {LOADS_A[1]:g} {LOADS_A[1] - LOADS_A[0]:g}",
                  f"wrdata condition{number}.txt {outputs}", "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_table(path, rows, columns):
    # wrdata writes the sweep value before every vector
    if not path.is_file():
        raise BenchError(f"ngspice wrote no {path.name}")
    try:
        table = numpy.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path.name} is garbled: {error}") from None
    if table.shape != (rows, 2 * columns) or not numpy.all(numpy.isfinite(table)):
        raise BenchError(f"{path.name} holds {table.shape}, not {rows} rows of {columns} values")
    return table[:, 1::2]


def trim_parts(draws, readings):
    results = []
    for index, part in enumerate(draws):
        def read(code, index=index, part=part):
            return float(readings[code, index]) + part.errors[code]
        try:
            results.append(trim.trim(read, TARGET_V))
        except trim.TrimError as error:
            results.append(error)
    return results


def record(setup, spread, draws, results, outputs):
    lines = [f"offset sigma {spread.offset_v:.6e} load shift sigma {spread.load_v:.6e} "
             f"(upper bounds of {spread.samples} samples)"]
    for index, (part, result) in enumerate(zip(draws, results)):
        if isinstance(result, trim.TrimError):
            lines.append(f"draw {index} vref {part.vref:.6f} vos {part.vos:.6e} stopped: {result}")
            continue
        worst = numpy.max(numpy.abs(outputs[index] - TARGET_V)) if outputs is not None else float("nan")
        lines.append(f"draw {index} vref {part.vref:.6f} vos {part.vos:.6e} rload {part.rload:.6e} "
                     f"code {result.code} accepted {result.accepted} worst {worst * 1e3:.2f} mV {result.reason}".rstrip())
    (setup.folder / "yield.txt").write_text("\n".join(lines) + "\n")


def main(environ=None, simulate=run_ngspice):
    environ = os.environ if environ is None else environ
    try:
        setup = settings(environ)

        # model fitted at the corner
        readings = model.run_transistors(simulate, setup, model.fit_points(setup.vdd, setup.temp))
        parameters = model.fit(readings)
        parameters.write(setup.folder)

        # offset and load shift over mismatch samples
        spread = mismatch.measure_spread(simulate, setup)
        draws = draw_parts(parameters, spread)

        # procedure on every draw
        simulate(code_deck(parameters, draws), setup.folder, "codes")
        table = read_table(setup.folder / "codes.txt", len(CODES), len(draws))
        results = trim_parts(draws, table)

        # trimmed parts over the conditions
        codes = [result.code if isinstance(result, trim.TrimResult) else trim.MIDSCALE for result in results]
        simulate(condition_deck(parameters, draws, codes), setup.folder, "conditions")
        count = len(SUPPLIES_V) * len(TEMPERATURES_C)
        outputs = numpy.hstack([read_table(setup.folder / f"condition{number}.txt", len(LOADS_A), len(draws)).T
                                for number in range(count)])
        record(setup, spread, draws, results, outputs)
    except (BenchError, OSError) as error:
        print(f"yield bench stopped: {error}", file=sys.stderr)
        return 1

    accepted = [isinstance(result, trim.TrimResult) and result.accepted for result in results]
    inside = numpy.all(numpy.abs(outputs - TARGET_V) <= WINDOW_V, axis=1) & numpy.array(accepted)
    errors = numpy.max(numpy.abs(outputs[numpy.array(accepted)] - TARGET_V), axis=1) if any(accepted) else [numpy.nan]
    print(f"within_pct = {100.0 * numpy.count_nonzero(inside) / len(draws):.2f}")
    print(f"rejected = {len(draws) - sum(accepted)}")
    print(f"worst_error_mv = {numpy.max(errors) * 1e3:.2f}")
    print(f"offset_sigma_mv = {spread.offset_v * 1e3:.3f}")
    print(f"load_shift_sigma_mv = {spread.load_v * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
