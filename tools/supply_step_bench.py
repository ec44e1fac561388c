#!/usr/bin/env python3
import os
import resource
import sys
import time

from held_code_post import TRIM, held_code
from measure import MeasureError, read_wrdata
from model_bench import run_model, run_with_code
from model_params import measure
from model_run import ModelRunError
from supply_step_post import duty_shift, segment_duties

SUPPLY_STEP_DECK = "benches/supply_step.sp"


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or "SIGNOFF_HEADER" not in os.environ or "SIGNOFF_NETLIST" not in os.environ:
        print("supply_step_bench: run under signoff (SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST)",
              file=sys.stderr)
        return 1
    try:
        start = time.monotonic()
        params = measure(folder=os.path.join(folder, "params"))
        code, cal_time, _ = run_model(params, folder)
        calibrated = time.monotonic()

        run_with_code(SUPPLY_STEP_DECK, "supply_step", code, folder)
        wave = read_wrdata(os.path.join(folder, "supply_step.dat"),
                           ["v(clk)", "v(env)", "v(pwm)", "v(vdd)"] + TRIM)
        held = held_code(wave)
        if held != code:
            raise MeasureError(f"the supply-step run ended at code {held}, not {code}")
        segments = segment_duties(wave)
    except (MeasureError, ModelRunError, OSError) as error:
        print(f"supply_step_bench: {error}", file=sys.stderr)
        return 1

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"wall time: calibration {calibrated - start:.0f} s, supply steps {time.monotonic() - calibrated:.0f} s; "
          f"simulator CPU time {children.ru_utime + children.ru_stime:.0f} s")
    for supply, duty in segments:
        print(f"supply {supply:.3f} V: mean duty {100 * duty:.2f}%")
    print(f"model_code = {code}")
    print(f"model_cal_time_us = {cal_time:.4f}")
    print(f"duty_shift_pct = {100 * duty_shift(segments):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
