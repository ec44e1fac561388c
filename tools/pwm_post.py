#!/usr/bin/env python3
import os
import sys

from measure import (MeasureError, duty_sweep, levels, mean_over, read_wrdata, release_and_done, rise_after_edge,
                     worst_error)

TRIM = [f"v(trim{bit})" for bit in range(5, -1, -1)]
SUPPLY_CURRENT = "i(vsup)"


def calibration(wave):
    release, done = release_and_done(wave)

    code = 0
    for name in TRIM:
        level = wave[name][-1] / wave["v(vdd)"][-1]
        if 0.1 < level < 0.9:
            raise MeasureError(f"{name} ends at {level:.2f} vdd, not a logic level")
        code = 2 * code + (level > 0.5)
    return release, done, code


def power_at(wave, evaluated, duty):
    """Mean supply power over the evaluated periods at one ideal duty."""
    starts = [start for start, _, _, ideal in evaluated if abs(ideal - duty) < 0.01]
    if len(starts) < 4:
        raise MeasureError(f"only {len(starts)} periods at {duty:.0%} duty")
    period = starts[1] - starts[0]
    time = wave["time"]
    power = -wave["v(vdd)"] * wave[SUPPLY_CURRENT]
    value = mean_over(time, power, starts[0], starts[-1] + period)
    if value <= 0:
        raise MeasureError(f"supply power {value:.3g} W is not positive")
    return value


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "pwm.dat")
    try:
        wave = read_wrdata(path, ["v(clk)", "v(rst_n)", "v(env)", "v(pwm)", "v(vdd)", "v(done)", SUPPLY_CURRENT] + TRIM)
        release, done, code = calibration(wave)
        evaluated, bad = duty_sweep(wave, after=done)
        groups = levels(evaluated)
        covered = [ideal for ideal, duties in groups.items() if len(duties) >= 6]
        if len(covered) < 5 or min(covered) > 0.16 or max(covered) < 0.84:
            raise MeasureError(f"duty sweep covers only {sorted(covered)}")
        power = power_at(wave, evaluated, 0.5)
        rise = rise_after_edge(wave, evaluated)
    except MeasureError as error:
        print(f"pwm_post: {error}", file=sys.stderr)
        return 1

    for ideal in sorted(groups):
        duties = [d for d in groups[ideal] if d is not None]
        mean = sum(duties) / len(duties) if duties else float("nan")
        print(f"level {100 * ideal:5.1f}%: mean duty {100 * mean:6.2f}% over {len(groups[ideal])} periods")
    print(f"cal_time_us = {1e6 * (done - release):.4f}")
    print(f"cal_code = {code}")
    print(f"duty_error_pct = {100 * worst_error(evaluated):.3f}")
    print(f"bad_pulses = {bad}")
    print(f"power_mw = {1e3 * power:.4f}")
    print(f"rise_after_edge_ps = {1e12 * rise:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
