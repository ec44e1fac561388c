#!/usr/bin/env python3
import os
import sys

import numpy as np

from measure import (MeasureError, crossings, duty_sweep, first_after, level_crossings, levels, read_wrdata,
                     worst_error)

TRIM = [f"v(trim{bit})" for bit in range(5, -1, -1)]
BLANK = "v(xdut.blank)"
RAMP = "v(xdut.ramp)"
CALIBRATION_ENV = 0.26   # V, the 80% level held while the bias settles
LEAD_PERIODS = 5         # 80% periods judged ahead of the sweep


def held_code(wave):
    """The code on the trim pins at the end of the run."""
    code = 0
    for name in TRIM:
        level = wave[name][-1] / wave["v(vdd)"][-1]
        if 0.1 < level < 0.9:
            raise MeasureError(f"{name} ends at {level:.2f} vdd, not a logic level")
        code = 2 * code + (level > 0.5)
    return code


def sweep_start(wave, period):
    """Start of the judged periods: a few periods before the envelope source leaves 80%."""
    time, source = wave["time"], wave["v(env_source)"]
    held = source > CALIBRATION_ENV - 0.005
    if not held.any():
        raise MeasureError("the envelope source never reaches the 80% level")
    leaves = time[1:][held[:-1] & ~held[1:]]
    leaves = leaves[leaves > time[np.argmax(held)]]
    if leaves.size == 0:
        raise MeasureError("the envelope source never leaves the 80% level")
    return leaves[0] - LEAD_PERIODS * period


def clock_period(wave):
    edges = level_crossings(wave["time"], wave["v(clk)"], wave["v(vdd)"], 0.5, +1)
    if edges.size < 3:
        raise MeasureError(f"only {edges.size} rising clock edges")
    return float(np.median(np.diff(edges)))


def held_sweep(wave):
    """Evaluated periods, bad pulse count and level groups of a held-code run."""
    start = sweep_start(wave, clock_period(wave))
    evaluated, bad = duty_sweep(wave, after=start)
    groups = levels(evaluated)
    covered = [ideal for ideal, duties in groups.items() if len(duties) >= 6]
    if len(covered) < 5 or min(covered) > 0.16 or max(covered) < 0.84:
        raise MeasureError(f"duty sweep covers only {sorted(covered)}")
    return evaluated, bad, groups


def fall_after_blank(wave, evaluated, period):
    """Latest pwm fall after the next blank has risen, over the judged periods; negative if every fall is ahead."""
    time, vdd = wave["time"], wave["v(vdd)"]
    blanks = level_crossings(time, wave[BLANK], vdd, 0.5, +1)
    falls = level_crossings(time, wave["v(pwm)"], vdd, 0.5, -1)
    latest = None
    for start, _, duty, _ in evaluated:
        if duty is None:
            continue
        fall = first_after(falls, start, start + 1.5 * period)
        blank = first_after(blanks, start)
        if fall is None or blank is None:
            raise MeasureError(f"no pwm fall or no blank after the rise at {start:.4g} s")
        latest = fall - blank if latest is None else max(latest, fall - blank)
    if latest is None:
        raise MeasureError("no judged period with a pulse")
    return latest


def fall_delays(wave, evaluated, period):
    """Mean delay from the ramp crossing env to the pwm fall, by level: {ideal: seconds}."""
    time = wave["time"]
    ups = crossings(time, wave[RAMP] - wave["v(env)"], +1)
    falls = level_crossings(time, wave["v(pwm)"], wave["v(vdd)"], 0.5, -1)
    delays = {}
    for start, _, duty, ideal in evaluated:
        if duty is None:
            continue
        fall = first_after(falls, start, start + 1.5 * period)
        if fall is None:
            raise MeasureError(f"no pwm fall after the rise at {start:.4g} s")
        before = ups[(ups > fall - period) & (ups < fall)]
        if before.size == 0:
            raise MeasureError(f"no ramp crossing in the period before the fall at {fall:.4g} s")
        delays.setdefault(round(ideal, 3), []).append(fall - before[-1])
    return {ideal: float(np.mean(values)) for ideal, values in delays.items()}


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "held_code.dat")
    try:
        wave = read_wrdata(path, ["v(clk)", "v(env)", "v(env_source)", "v(pwm)", "v(vdd)", BLANK, RAMP] + TRIM)
        code = held_code(wave)
        evaluated, bad, groups = held_sweep(wave)
        period = clock_period(wave)
        late = fall_after_blank(wave, evaluated, period)
        delays = fall_delays(wave, evaluated, period)
    except MeasureError as error:
        print(f"held_code_post: {error}", file=sys.stderr)
        return 1

    for ideal in sorted(groups):
        duties = [d for d in groups[ideal] if d is not None]
        mean = sum(duties) / len(duties) if duties else float("nan")
        print(f"level {100 * ideal:5.1f}%: mean duty {100 * mean:6.2f}% over {len(groups[ideal])} periods")
    print(f"held_code = {code}")
    print(f"duty_error_pct = {100 * worst_error(evaluated):.3f}")
    print(f"bad_pulses = {bad}")
    print(f"fall_after_blank_ps = {1e12 * late:.1f}")
    for ideal, delay in sorted(delays.items()):
        print(f"fall_delay_{round(100 * ideal)}_ps = {1e12 * delay:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
