#!/usr/bin/env python3
import os
import sys

import numpy as np

from measure import (MeasureError, clock_periods, crossings, edge_time, first_after, level_crossings,
                     mean_over, read_wrdata, stable_runs, start_step)

WARM_UP = 30e-9       # s from the operating point, before the first period judged
SETTLE = 2            # periods skipped after each envelope step
FIT_FROM = 0.5e-9     # s after the end of rst
FIT_TO = 3.0e-9
ENV_BAND = 1e-3       # V, env counts as settled within this of its level


def period_figures(wave, start, end):
    time, vdd = wave["time"], wave["v(vdd)"]
    rst_end = first_after(level_crossings(time, wave["v(rst)"], vdd, 0.5, -1), start, end)
    if rst_end is None:
        raise MeasureError(f"no end of rst in the period at {start:.4g} s")
    rise = first_after(level_crossings(time, wave["v(pwm)"], vdd, 0.5, +1), rst_end, end)
    cross = first_after(crossings(time, wave["v(ramp)"] - wave["v(env)"], +1), rst_end, end)
    if rise is None or cross is None:
        raise MeasureError(f"no pwm rise or no ramp crossing in the period at {start:.4g} s")
    fall = first_after(level_crossings(time, wave["v(pwm)"], vdd, 0.5, -1), cross, end + 1e-9)
    if fall is None:
        raise MeasureError(f"no pwm fall after the crossing at {cross:.4g} s")

    # a fall that comes after the next blank has started was made by the blank
    blank = first_after(level_crossings(time, wave["v(blank)"], vdd, 0.5, +1), cross)
    cut = blank is not None and blank < fall

    edges = [edge_time(time, wave["v(pwm)"], vdd, rst_end, +1), edge_time(time, wave["v(pwm)"], vdd, cross, -1)]
    if None in edges:
        raise MeasureError(f"a pwm edge does not reach 10 and 90% in the period at {start:.4g} s")
    step, slope = start_step(time, wave["v(ramp)"], wave["v(vbot)"], rst_end, FIT_FROM, FIT_TO)
    kick, settled = env_kick(time, wave["v(env)"], start, rst_end, cross)
    t_rise, t_fall = rise - rst_end, fall - cross
    return {"t_rise": t_rise, "t_fall": t_fall, "edge": max(edges), "step": step, "slope": slope, "cut": cut,
            "constant": constant_term(t_fall, t_rise, step, slope, end - start),
            "env_kick": kick, "env_settled": settled}


def env_kick(time, env, start, rst_end, cross):
    """Largest signed move of env from its median between start and the crossing, and the time after
    rst_end at which env last lies outside ENV_BAND of that median (negative if it settles before rst ends).

    The median is the level because a late crossing in the period before can leave env off its level
    when this one starts.
    """
    inside = (time >= start) & (time <= cross)
    if not inside.any():
        raise MeasureError(f"no samples of env between {start:.4g} and {cross:.4g} s")
    moves = env[inside] - np.median(env[inside])
    kick = moves[np.argmax(np.abs(moves))]
    away = time[inside][np.abs(moves) > ENV_BAND]
    return kick, (away[-1] if away.size else start) - rst_end


def constant_term(t_fall, t_rise, step, slope, period):
    """Signed duty offset b of D = (Venv - Vbot - Vped) / (S T) + (t_fall - t_rise) / T."""
    if slope <= 0 or period <= 0:
        raise MeasureError(f"slope {slope:.3g} V/s or period {period:.3g} s is not positive")
    return (t_fall - t_rise) / period - step / (slope * period)


def summary(figures):
    """Worst figures over the periods, in the units printed."""
    t_fall = np.array([f["t_fall"] for f in figures])
    t_rise = np.array([f["t_rise"] for f in figures])
    steps = np.array([f["step"] for f in figures])
    constants = np.array([f["constant"] for f in figures])
    kicks = np.array([f["env_kick"] for f in figures])
    return {
        "t_rise_ps": 1e12 * t_rise.max(),
        "delay_max_ps": 1e12 * t_fall.max(),
        "delay_skew_ps": 1e12 * np.abs(t_fall - t_rise).max(),
        "edge_max_ps": 1e12 * max(f["edge"] for f in figures),
        "start_step_mv": 1e3 * steps[np.argmax(np.abs(steps))],
        "constant_term_pct": 1e2 * constants[np.argmax(np.abs(constants))],
        "slope_mv_ns": 1e-6 * np.mean([f["slope"] for f in figures]),
        "cut_pulses": int(sum(f["cut"] for f in figures)),
        "env_kick_mv": 1e3 * kicks[np.argmax(np.abs(kicks))],
        "env_settled_ps": 1e12 * max(f["env_settled"] for f in figures),
    }


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "edges.dat")
    try:
        wave = read_wrdata(path, ["v(clk)", "v(rst)", "v(blank)", "v(ramp)", "v(vbot)", "v(env)", "v(pwm)", "v(vdd)"])
        periods = [p for p in clock_periods(wave["time"], wave["v(clk)"], wave["v(vdd)"]) if p[0] >= WARM_UP]
        envs = [mean_over(wave["time"], wave["v(env)"], *p) for p in periods]
        judged = [index for first, last in stable_runs(envs, 1e-3) for index in range(first + SETTLE, last)]
        if len(judged) < 9:
            raise MeasureError(f"only {len(judged)} settled periods")
        figures = [period_figures(wave, *periods[index]) for index in judged]
    except MeasureError as error:
        print(f"edges_post: {error}", file=sys.stderr)
        return 1

    for name, value in summary(figures).items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
