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


def record(setup, readings, modelled, transistor_step, model_step):
    lines = ["code vin temp load vref transistors model error_mv level"]
    for reading, volts in zip(readings, modelled):
        point = reading.point
        lines.append(f"{point.code} {point.vin:g} {point.temp:g} {point.load:g} {point.vref:.6f} "
                     f"{reading.vout_v:.6f} {volts:.6f} {(volts - reading.vout_v) * 1e3:+.3f} {reading.level_v:.4f}")
    for name in model.STEP_FIGURES:
        lines.append(f"step {name} transistors {transistor_step[name]:g} model {model_step[name]:g}")
    (setup.folder / "points.txt").write_text("\n".join(lines) + "\n")


def main(environ=None, simulate=run_ngspice):
    environ = os.environ if environ is None else environ
    try:
        setup = settings(environ)
        model.load_lines()

        points = model.fit_points(setup.vdd, setup.temp)
        readings = model.run_transistors(simulate, setup, points)
        transistor_step = model.run_transistor_step(simulate, setup)

        parameters = model.fit(readings)
        parameters, model_step = model.fit_load_step(simulate, setup, parameters, transistor_step["undershoot_mv"])
        parameters.write(setup.folder)

        modelled = model.simulate_model(simulate, setup, parameters, points)
        worst = compare(readings, modelled)
        record(setup, readings, modelled, transistor_step, model_step)
    except BenchError as error:
        print(f"model bench stopped: {error}", file=sys.stderr)
        return 1

    for code in CODES:
        print(f"err_mv = {worst[code] * 1e3:.4f}")
    print(f"undershoot_mv = {transistor_step['undershoot_mv']:.3f}")
    print(f"model_undershoot_mv = {model_step['undershoot_mv']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
