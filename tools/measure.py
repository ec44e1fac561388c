import math
import re

import numpy as np

VBOT_NOMINAL = 0.1
SPAN_NOMINAL = 0.2


class MeasureError(Exception):
    pass


# READING

def read_table(path):
    """Header names and data rows of an ngspice wrdata file written with wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error

    if len(rows) < 10:
        raise MeasureError(f"{path}: only {len(rows)} data rows")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed data line ({error})") from error
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: rows do not match the {len(header)} header names")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: data holds nan or inf")
    return header, data


def named_columns(path, header, data, required):
    columns = {name: data[:, index] for index, name in enumerate(header)}
    missing = [name for name in required if name not in columns]
    if missing:
        raise MeasureError(f"{path}: missing columns {', '.join(missing)}")
    return columns


def read_wrdata(path, required):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    header, data = read_table(path)
    if not header or header[0] != "time":
        raise MeasureError(f"{path}: no header line starting with 'time'")

    step = np.diff(data[:, 0])
    if np.any(step < 0):
        raise MeasureError(f"{path}: time goes backwards")

    # ngspice writes a breakpoint twice, at the same time
    data = data[np.concatenate(([True], step > 0))]
    return named_columns(path, header, data, required)


# CROSSINGS

def crossings(time, signal, direction):
    """Interpolated times where signal passes zero; direction +1 rising, -1 falling."""
    above = signal > 0
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    s0, s1 = signal[index], signal[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (t1 - t0) * (-s0) / (s1 - s0)


def level_crossings(time, signal, vdd, fraction, direction):
    """Crossings of a fraction of the instantaneous supply."""
    return crossings(time, signal - fraction * vdd, direction)


def first_after(times, start, end=math.inf):
    later = times[(times > start) & (times < end)]
    return later[0] if later.size else None


def value_at(time, signal, when):
    return float(np.interp(when, time, signal))


def mean_over(time, signal, start, end):
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 2:
        return value_at(time, signal, 0.5 * (start + end))
    return float(np.trapezoid(signal[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def release_and_done(wave):
    """Times at which rst_n rises (exactly once) and done first rises after it."""
    time, vdd = wave["time"], wave["v(vdd)"]
    release = level_crossings(time, wave["v(rst_n)"], vdd, 0.5, +1)
    if release.size != 1:
        raise MeasureError(f"rst_n rose {release.size} times, expected once")
    done = first_after(level_crossings(time, wave["v(done)"], vdd, 0.5, +1), release[0])
    if done is None:
        raise MeasureError("done never rose")
    return release[0], done


# PULSES

def rail_states(signal, vdd, margin=0.1):
    """L, H or M for each sample: within margin of vss, of vdd, or between."""
    states = np.full(signal.shape, "M")
    states[signal < margin * vdd] = "L"
    states[signal > (1 - margin) * vdd] = "H"
    return states


def pulse_shape(time, signal, vdd, start, end):
    """The sequence of rail states in a window, with repeats folded."""
    inside = (time >= start) & (time < end)
    states = rail_states(signal[inside], vdd[inside])
    shape = []
    for state in states:
        if not shape or shape[-1] != state:
            shape.append(state)
    return "".join(shape)


def is_good_pulse(shape):
    """One high and one low level between two rising edges, with the middle seen only in transit."""
    return re.fullmatch("M?HM?LM?", shape) is not None


# PERIODS

def clock_periods(time, clk, vdd):
    edges = level_crossings(time, clk, vdd, 0.5, +1)
    if edges.size < 3:
        raise MeasureError(f"only {edges.size} rising clock edges")
    return list(zip(edges[:-1], edges[1:]))


def period_duty(time, pwm, vdd, start, end):
    """High time over period between the pwm rise and fall inside one clock period."""
    rise = first_after(level_crossings(time, pwm, vdd, 0.5, +1), start, end)
    if rise is None:
        return None
    fall = first_after(level_crossings(time, pwm, vdd, 0.5, -1), rise, end)
    if fall is None:
        return None
    return (fall - rise) / (end - start)


def stable_runs(values, tolerance):
    """Index ranges over which values stay within tolerance of the first."""
    runs, first = [], 0
    for index in range(1, len(values) + 1):
        if index == len(values) or abs(values[index] - values[first]) > tolerance:
            runs.append((first, index))
            first = index
    return runs


def ideal_duty(env):
    return (env - VBOT_NOMINAL) / SPAN_NOMINAL


def duty_sweep(wave, after, settle=2, env_tolerance=1e-3):
    """Per-period duty against the ideal, for the pwm periods that start after `after`.

    A period runs from one rising 50% crossing of pwm to the next. Returns the
    evaluated periods (start, env, duty, ideal), with duty None for a bad one,
    and the count of bad pulses: periods of the wrong shape or length, and the
    pulses missing from a long one.
    """
    time, pwm, vdd = wave["time"], wave["v(pwm)"], wave["v(vdd)"]
    clocks = clock_periods(time, wave["v(clk)"], vdd)
    period = float(np.median([end - start for start, end in clocks]))
    rises = level_crossings(time, pwm, vdd, 0.5, +1)
    rises = rises[rises >= after]
    falls = level_crossings(time, pwm, vdd, 0.5, -1)
    if rises.size < 2:
        raise MeasureError("fewer than two pwm pulses after calibration")

    bad = 0
    envs, duties = [], []
    for start, end in zip(rises[:-1], rises[1:]):
        count = round((end - start) / period)
        regular = count >= 1 and abs(end - start - count * period) < 0.1 * period
        good = regular and is_good_pulse(pulse_shape(time, pwm, vdd, start, end))
        bad += count - 1 if good else max(1, count)
        fall = first_after(falls, start, end)
        ok = good and count == 1 and fall is not None
        envs.append(mean_over(time, wave["v(env)"], start, end))
        duties.append((fall - start) / period if ok else None)

    evaluated = []
    for first, last in stable_runs(envs, env_tolerance):
        for index in range(first + settle, last):
            evaluated.append((rises[index], envs[index], duties[index], ideal_duty(envs[index])))
    return evaluated, bad


def worst_error(evaluated):
    """Largest absolute duty error, as a fraction; a missing duty counts as total error."""
    worst = 0.0
    for _, _, duty, ideal in evaluated:
        error = 1.0 if duty is None else abs(duty - ideal)
        worst = max(worst, error)
    return worst


def rise_after_edge(wave, evaluated):
    """Mean delay from the rising clock edge to the pwm rise, over the evaluated periods."""
    time, vdd = wave["time"], wave["v(vdd)"]
    clocks = level_crossings(time, wave["v(clk)"], vdd, 0.5, +1)
    period = float(np.median(np.diff(clocks))) if clocks.size > 1 else math.nan
    delays = []
    for rise, _, _, _ in evaluated:
        edges = clocks[clocks <= rise]
        if edges.size == 0:
            raise MeasureError(f"no clock edge before the pwm rise at {rise:.4g} s")
        delay = rise - edges[-1]
        if not delay < 0.5 * period:
            raise MeasureError(f"pwm rises {delay:.3g} s after its clock edge, beyond half a period")
        delays.append(delay)
    if not delays:
        raise MeasureError("no evaluated period")
    return float(np.mean(delays))


def levels(evaluated):
    """Evaluated periods grouped by envelope level: {ideal: [duties]}."""
    groups = {}
    for _, env, duty, ideal in evaluated:
        key = round(ideal, 3)
        groups.setdefault(key, []).append(duty)
    return groups


# EDGES

def edge_time(time, signal, vdd, start, direction):
    """10 to 90% time of the first edge of the given direction after start."""
    low = level_crossings(time, signal, vdd, 0.1, direction)
    high = level_crossings(time, signal, vdd, 0.9, direction)
    if direction > 0:
        first = first_after(low, start)
        second = first_after(high, first) if first is not None else None
    else:
        first = first_after(high, start)
        second = first_after(low, first) if first is not None else None
    if first is None or second is None:
        return None
    return second - first


def start_step(time, ramp, vbot, start, fit_from, fit_to):
    """Signed ramp start above vbot at `start`, extrapolated from a line fitted over the window."""
    window = (time >= start + fit_from) & (time <= start + fit_to)
    if np.count_nonzero(window) < 4:
        raise MeasureError(f"too few samples to fit the ramp after {start:.4g} s")
    above = ramp[window] - vbot[window]
    slope, intercept = np.polyfit(time[window] - start, above, 1)
    return intercept, slope
