#!/usr/bin/env python3
import os
import sys

from measure import MeasureError, clock_periods, mean_over, period_duty, read_wrdata, release_and_done, stable_runs

ENV_HALF = 0.20   # V, the envelope for 50% duty
SETTLE = 3        # periods skipped after each supply step


def segment_duties(wave):
    """Mean duty of each stretch of steady supply at 50% envelope after done, in time order."""
    time, vdd = wave["time"], wave["v(vdd)"]
    _, done = release_and_done(wave)

    periods = [p for p in clock_periods(time, wave["v(clk)"], vdd) if p[0] > done]
    periods = [p for p in periods if abs(mean_over(time, wave["v(env)"], *p) - ENV_HALF) < 2e-3]
    supplies = [mean_over(time, vdd, *p) for p in periods]
    segments = []
    for first, last in stable_runs(supplies, 2e-3):
        duties = [period_duty(time, wave["v(pwm)"], vdd, *periods[i]) for i in range(first + SETTLE, last)]
        if len(duties) < 6:
            continue
        if None in duties:
            raise MeasureError(f"a period without a pulse at {supplies[first]:.3f} V")
        segments.append((supplies[first], sum(duties) / len(duties)))
    return segments


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "supply_step.dat")
    try:
        wave = read_wrdata(path, ["v(clk)", "v(rst_n)", "v(env)", "v(pwm)", "v(vdd)", "v(done)"])
        segments = segment_duties(wave)
        if len(segments) < 2:
            raise MeasureError(f"only {len(segments)} steady supply segments")
    except MeasureError as error:
        print(f"supply_step_post: {error}", file=sys.stderr)
        return 1

    reference = segments[0][1]
    for supply, duty in segments:
        print(f"supply {supply:.3f} V: mean duty {100 * duty:.2f}%")
    print(f"duty_shift_pct = {100 * max(abs(duty - reference) for _, duty in segments[1:]):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
