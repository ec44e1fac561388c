#!/usr/bin/env python3
import os
import sys

import model_params
from measure import MeasureError
from model_run import (LEVELS, ModelRunError, compile_bench, ideal_duty, level_envelope, level_means,
                       model_run_folder, run_model)

TEMPS = [-40.0, 105.0]


# MEASUREMENT

def worst_error(means):
    """Largest |mean duty - ideal| over the levels, as (level, error)."""
    if not means:
        raise ModelRunError("no levels to judge")
    return max(((level, abs(mean - ideal_duty(level))) for level, mean in means.items()),
               key=lambda item: item[1])


def worst_of(errors):
    """Largest error of several runs, as (run, level, error)."""
    if not errors:
        raise ModelRunError("no runs to judge")
    return max(((run, level, error) for run, (level, error) in errors.items()), key=lambda item: item[2])


def main():
    try:
        work = model_run_folder()
        corner_temp = float(os.environ["SIGNOFF_TEMP"])
        binary = compile_bench(work)

        # calibration at the corner
        params = {corner_temp: model_params.measure(folder=os.path.join(work, f"params_{corner_temp:g}"))}
        (code, cycles, _), _ = run_model(binary, model_params.plusargs(params[corner_temp]), work, "calibration")

        # code held at both ends of the range, same process, supply and passives
        # The StrongARM decides nothing while the code is held, so those sets take its
        # offset from the calibration and skip its deck.
        latch = params[corner_temp]["strongarm_offset"]
        means, errors = {}, {}
        for temp in TEMPS:
            if temp not in params:
                params[temp] = model_params.measure(temp=temp, latch=latch,
                                                    folder=os.path.join(work, f"params_{temp:g}"))
            _, rows = run_model(binary, model_params.plusargs(params[temp]), work, f"held_{temp:g}",
                                level_envelope(), code)
            means[temp] = level_means(rows)
            errors[temp] = worst_error(means[temp])
        temp, level, error = worst_of(errors)
    except (ModelRunError, MeasureError, OSError, KeyError, ValueError) as failure:
        print(f"model_drift: {failure}", file=sys.stderr)
        return 1

    print(f"model: calibrated at {corner_temp:g} C to code {code} in {cycles} cycles")
    print("run at | " + " | ".join(f"{100 * ideal_duty(level):.0f}%" for level in LEVELS) + " | worst error")
    for run in TEMPS:
        print(f"{run:g} C | " + " | ".join(f"{100 * means[run][level]:.2f}" for level in LEVELS)
              + f" | {100 * errors[run][1]:.2f}% at {100 * ideal_duty(errors[run][0]):.0f}%")
    print(f"worst at {temp:g} C and {100 * ideal_duty(level):.0f}%")
    print(f"cal_code = {code}")
    print(f"drift_cold_pct = {100 * errors[TEMPS[0]][1]:.3f}")
    print(f"drift_hot_pct = {100 * errors[TEMPS[1]][1]:.3f}")
    print(f"drift_error_pct = {100 * error:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
