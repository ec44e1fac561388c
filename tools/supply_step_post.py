from measure import MeasureError, clock_periods, mean_over, period_duty, stable_runs

ENV_HALF = 0.20   # V, the envelope for 50% duty
SETTLE = 3        # periods skipped after each supply step
WARM_UP = 100e-9  # s from the operating point, before the reference periods


def segment_duties(wave, start=WARM_UP):
    """Mean duty of each stretch of steady supply at 50% envelope after start, in time order."""
    time, vdd = wave["time"], wave["v(vdd)"]
    periods = [p for p in clock_periods(time, wave["v(clk)"], vdd) if p[0] >= start]
    periods = [p for p in periods if abs(mean_over(time, wave["v(env)"], *p) - ENV_HALF) < 2e-3]
    if not periods:
        raise MeasureError(f"no clock period at 50% envelope after {start:.4g} s")
    supplies = [mean_over(time, vdd, *p) for p in periods]
    segments = []
    for first, last in stable_runs(supplies, 2e-3):
        duties = [period_duty(time, wave["v(pwm)"], vdd, *periods[i]) for i in range(first + SETTLE, last)]
        if len(duties) < 6:
            continue
        if None in duties:
            raise MeasureError(f"a period without a pulse at {supplies[first]:.3f} V")
        segments.append((supplies[first], sum(duties) / len(duties)))
    if len(segments) < 2:
        raise MeasureError(f"only {len(segments)} steady supply segments")
    return segments


def duty_shift(segments):
    """Largest move of the mean duty from the first segment's, as a fraction."""
    reference = segments[0][1]
    return max(abs(duty - reference) for _, duty in segments[1:])
