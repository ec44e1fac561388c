#!/usr/bin/env python3
import math
import os
import sys

import model_params
from measure import MeasureError
from model_run import PERIOD, ModelRunError, compile_bench, ideal_duty, model_run_folder, run_model

# MULTITONE ENVELOPE
# Five tones up to 10 MHz with fixed phases, scaled so that the samples span
# 0.13 to 0.27 V (15 to 85% duty). The envelope is held for one clock period
# at a time, as from a DAC clocked with the modulator.
TONES_HZ = [1.1e6, 2.7e6, 4.3e6, 6.9e6, 10.0e6]
PHASES = [0.0, 2.1, 4.4, 1.3, 5.6]     # rad
PERIODS = 300                          # 2.14 us
ENV_LOW, ENV_HIGH = 0.13, 0.27


def multitone(periods=PERIODS):
    raw = [sum(math.sin(2 * math.pi * frequency * k * PERIOD + phase)
               for frequency, phase in zip(TONES_HZ, PHASES)) for k in range(periods)]
    low, high = min(raw), max(raw)
    return [ENV_LOW + (ENV_HIGH - ENV_LOW) * (value - low) / (high - low) for value in raw]


# MEASUREMENT

def track_errors(rows):
    """Tracking error of (env, duty) rows against the ideal duty, in dB: error
    power over the ideal duty's power, and over its power about the mean."""
    if len(rows) < 2:
        raise ModelRunError("too few periods to judge tracking")
    ideal = [ideal_duty(env) for env, _ in rows]
    error = sum((duty - target) ** 2 for (_, duty), target in zip(rows, ideal))
    mean = sum(ideal) / len(ideal)
    signal = sum(target ** 2 for target in ideal)
    swing = sum((target - mean) ** 2 for target in ideal)
    if swing <= 0.0:
        raise ModelRunError("the envelope does not move")
    if error <= 0.0:
        raise ModelRunError("the model's duty equals the ideal exactly, which no model run gives")
    return 10 * math.log10(error / signal), 10 * math.log10(error / swing)


def worst_period(rows):
    """Largest |duty - ideal| of any period, as (index, env, error)."""
    if not rows:
        raise ModelRunError("no periods")
    return max(((index, env, abs(duty - ideal_duty(env))) for index, (env, duty) in enumerate(rows)),
               key=lambda item: item[2])


def main():
    try:
        work = model_run_folder()
        binary = compile_bench(work)
        params = model_params.measure(folder=os.path.join(work, "params"))
        (code, cycles, _), rows = run_model(binary, model_params.plusargs(params), work, "track", multitone())
        track_db, swing_db = track_errors(rows)
        index, env, worst = worst_period(rows)
    except (ModelRunError, MeasureError, OSError) as failure:
        print(f"model_track: {failure}", file=sys.stderr)
        return 1

    print(f"model: calibrated to code {code} in {cycles} cycles, then {len(rows)} periods of the multitone")
    print(f"largest period error {100 * worst:.2f}% in period {index} at {env:.4f} V")
    print(f"cal_code = {code}")
    print(f"track_worst_pct = {100 * worst:.3f}")
    # The row judges the error against the envelope's swing about its mean,
    # because the mean alone would add about 12 dB of signal that needs no tracking.
    print(f"track_error_full_db = {track_db:.2f}")
    print(f"track_error_db = {swing_db:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
