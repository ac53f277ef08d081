import os
import sys

from nelvo import model
from nelvo.harness import CODES, BenchError, run_ngspice, settings


def compare(readings, modelled):
    """Largest |model - transistors| of each trim code, in volts, over that code's points."""
    worst = {}
    for reading, volts in zip(readings, modelled):
        code = reading.point.code
        worst[code] = max(worst.get(code, 0.0), abs(volts - reading.vout_v))
    missing = [code for code in CODES if code not in worst]
    if missing:
        raise BenchError(f"no point at code {', '.join(map(str, missing))}")
    return worst


def row(reading, volts):
    point = reading.point
    return (f"{point.code} {point.vin:g} {point.temp:g} {point.load:g} {point.vref:.6f} "
            f"{reading.vout_v:.6f} {volts:.6f} {(volts - reading.vout_v) * 1e3:+.3f} {reading.level_v:.4f}")


def record(setup, readings, modelled, transistor_step, model_step, held, held_modelled):
    lines = ["code vin temp load vref transistors model error_mv level"]
    lines += [row(reading, volts) for reading, volts in zip(readings, modelled)]
    for name in model.STEP_FIGURES:
        lines.append(f"step {name} transistors {transistor_step[name]:g} model {model_step[name]:g}")
    lines += [f"retention {row(reading, volts)}" for reading, volts in zip(held, held_modelled)]
    (setup.folder / "points.txt").write_text("\n".join(lines) + "\n")


def main(environ=None, simulate=run_ngspice):
    environ = os.environ if environ is None else environ
    try:
        setup = settings(environ)
        model.load_lines()

        points = model.fit_points(setup.vdd, setup.temp)
        readings = model.run_transistors(simulate, setup, points)
        transistor_step = model.run_transistor_step(simulate, setup)
        retention = model.retention_points()
        held = model.run_transistors(simulate, setup, retention, "transistors_ret")

        parameters = model.fit(readings)
        parameters, model_step = model.fit_load_step(simulate, setup, parameters, transistor_step["undershoot_mv"])
        parameters = model.fit_retention(parameters, held)
        parameters.write(setup.folder)

        modelled = model.simulate_model(simulate, setup, parameters, points)
        worst = compare(readings, modelled)
        held_modelled = model.simulate_model(simulate, setup, parameters, retention, "model_ret")
        held_errors = [abs(volts - reading.vout_v) for reading, volts in zip(held, held_modelled)]
        record(setup, readings, modelled, transistor_step, model_step, held, held_modelled)
    except BenchError as error:
        print(f"model bench stopped: {error}", file=sys.stderr)
        return 1

    for code in CODES:
        print(f"err_mv = {worst[code] * 1e3:.4f}")
    print(f"undershoot_mv = {transistor_step['undershoot_mv']:.3f}")
    print(f"model_undershoot_mv = {model_step['undershoot_mv']:.3f}")
    for error in held_errors:
        print(f"ret_err_mv = {error * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
