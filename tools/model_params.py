#!/usr/bin/env python3
import fcntl
import hashlib
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from held_code_post import held_code
from measure import (MeasureError, crossings, first_after, level_crossings, mean_over, named_columns,
                     read_table, read_wrdata, stable_runs, start_step)

DECKS = {
    "chain": "benches/param_chain.sp",
    "dc": "benches/param_dc.sp",
    "strongarm": "benches/param_strongarm.sp",
}
STANDARD_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# The StrongARM deck holds the detector alone, so on the same seed its devices
# would take the draws that bias and pulse take in the other decks. It runs on
# a seed moved by this much to keep the two independent.
STRONGARM_SEED_SHIFT = 1000

# Model parameters, in the order of model/scaduty_model.sv.
NAMES = ["vdd", "vbot", "slope_base"] + [f"slope_bit{bit}" for bit in range(6)] + [
    "ramp_step", "comparator_offset", "t_reset", "t_rise", "t_fall", "t_cut", "t_area",
    "r1_c1", "r2_c1", "r2_c2", "divider", "strongarm_offset"]

FIT_FROM = 0.5e-9       # s after the end of rst, start-step fit
FIT_TO = 3.0e-9
EDGE_MARGIN = 0.3e-9    # s either side of a pwm pulse for its area
FILTER_WINDOW = 1e-9    # s, integration window of the filter fit
DECISION_DELAY = 5e-9   # s after a strobe, high is read
ENV_SETTLE = 0.5e-9     # s after a clock edge, env has left its step


# DECKS

def corner_header(text, temp=None, seed=None, seed_shift=0):
    """The header of signoff with its temperature and mismatch seed replaced where asked."""
    lines = text.splitlines()
    temps = [index for index, line in enumerate(lines) if line.lower().startswith(".temp")]
    if len(temps) != 1:
        raise MeasureError(f"the header holds {len(temps)} .temp lines, expected one")
    if temp is not None:
        lines[temps[0]] = f".temp {float(temp):g}"

    if seed is not None or seed_shift:
        mismatch = any(re.search(r"\.lib\s+\S+\s+\S+_mismatch\b", line, re.I) for line in lines)
        options = [index for index, line in enumerate(lines) if re.search(r"\bseed=\d+", line)]
        if not mismatch or len(options) != 1:
            if seed is not None:
                raise MeasureError("a seed was asked for, but the header has no mismatch libraries and seed")
        else:
            index = options[0]
            current = int(re.search(r"\bseed=(\d+)", lines[index]).group(1))
            value = (current if seed is None else int(seed)) + seed_shift
            lines[index] = re.sub(r"\bseed=\d+", f"seed={value}", lines[index])
    return "\n".join(lines) + "\n"


def netlist_cells(path):
    with open(path) as handle:
        return {match.group(1).lower() for match in re.finditer(r"^\.subckt\s+(\S+)", handle.read(), re.M | re.I)}


def assemble(deck, header, netlist):
    """A run deck: title, header, cell netlist, and the deck's body with its own cell files left out."""
    with open(deck) as handle:
        lines = handle.read().splitlines()
    cells = netlist_cells(netlist)
    body = []
    for line in lines[1:]:
        match = re.match(r"\.include\s+(\S+)", line, re.I)
        if match:
            name = os.path.splitext(os.path.basename(match.group(1)))[0].lower()
            if name not in cells:
                body.append(f".include {os.path.abspath(match.group(1))}")
            continue
        body.append(line)

    parts = [lines[0], header.rstrip("\n"), f".include {os.path.abspath(netlist)}"]
    used = set(re.findall(r"\b(sg13g2_\w+)", "\n".join(body))) - cells
    if used:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise MeasureError(f"{deck} uses {', '.join(sorted(used))} and PDK_ROOT is not set")
        parts.append(f".include {os.path.join(root, STANDARD_CELLS)}")
    return "\n".join(parts + body) + "\n"


def run_deck(name, text, folder):
    """Run one deck with ngspice in folder; raise on any failure."""
    path = os.path.join(folder, f"{name}.sp")
    log = os.path.join(folder, f"{name}.log")
    with open(path, "w") as handle:
        handle.write(text)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    with open(log, errors="replace") as handle:
        output = handle.read()
    if result.returncode != 0:
        raise MeasureError(f"{name}: ngspice exited with {result.returncode}, see {log}")
    failed = [line for line in output.splitlines()
              if re.match(r"\s*error\b", line, re.I) or "aborted" in line.lower() or "too small" in line.lower()]
    if failed:
        raise MeasureError(f"{name}: {failed[0].strip()} (see {log})")
    return output


# RUNS KEPT FOR OTHER BENCHES
# model, model_drift, model_track and supply_step each take the parameters at
# the corner being judged from the same three decks on the same cells. Each
# deck's run is kept under build/param_runs by a digest of what ngspice reads:
# the deck with every included file of the project in place of its path, less
# comment lines (the netlists that signoff writes differ only in their first
# comment, which names the bench). A bench whose deck has the digest of a kept
# run copies that run's files and does not simulate it again; a lock per digest
# makes a bench that asks while the run is going wait for it. The kit's files
# are named by path, and the check runs on one installed kit.
KEPT_RUNS = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "build", "param_runs")


def deck_digest(text, depth=0):
    """sha256 of a deck's text with the project's included files read in, comment lines left out."""
    if depth > 4:
        raise MeasureError("included files nest more than four deep")
    if not os.environ.get("PDK_ROOT"):
        raise MeasureError("PDK_ROOT is not set, so the kit's files cannot be told from the project's")
    kit = os.path.abspath(os.environ["PDK_ROOT"]) + os.sep
    digest = hashlib.sha256()
    for line in text.splitlines():
        if line.startswith("*"):
            continue
        match = re.match(r"\.(include|lib)\s+(\S+)(.*)", line, re.I)
        if match and not os.path.abspath(match.group(2)).startswith(kit):
            with open(match.group(2), errors="replace") as handle:
                line = f".{match.group(1).lower()} {deck_digest(handle.read(), depth + 1)}{match.group(3)}"
        digest.update(line.encode() + b"\n")
    return digest.hexdigest()


def run_deck_kept(name, text, folder):
    """run_deck, or the files of a kept run of the same deck copied into folder."""
    outputs = [f"{name}.log"] + re.findall(r"^wrdata\s+(\S+)", text, re.M)
    os.makedirs(KEPT_RUNS, exist_ok=True)
    kept = os.path.join(KEPT_RUNS, deck_digest(text))
    with open(kept + ".lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if not os.path.isdir(kept):
            run_deck(name, text, folder)
            partial = kept + ".partial"
            shutil.rmtree(partial, ignore_errors=True)
            os.makedirs(partial)
            for output in outputs:
                shutil.copy(os.path.join(folder, output), partial)
            os.rename(partial, kept)
            return
    with open(os.path.join(folder, f"{name}.sp"), "w") as handle:
        handle.write(text)
    for output in outputs:
        shutil.copy(os.path.join(kept, output), folder)
    with open(os.path.join(folder, f"{name}.kept"), "w") as handle:
        handle.write(f"not simulated again: the files are those of the run in {os.path.abspath(kept)}, "
                     "whose deck has the same digest\n")


def read_sweep(path, required):
    """Columns of a wrdata file of a DC sweep, whose first column is the swept source."""
    header, data = read_table(path)
    return named_columns(path, header, data, required)


# CHAIN

def chain_periods(wave):
    """Clock periods as (start, end), and the judged ones: the last of each stable envelope run."""
    time, vdd = wave["time"], wave["v(vdd)"]
    edges = level_crossings(time, wave["v(clk)"], vdd, 0.5, +1)
    if edges.size < 6:
        raise MeasureError(f"only {edges.size} rising clock edges in the chain run")
    periods = list(zip(edges[:-1], edges[1:]))
    envs = [mean_over(time, wave["v(env)"], start + ENV_SETTLE, end) for start, end in periods]
    runs = stable_runs(envs, 1e-3)
    if len(runs) < 2:
        raise MeasureError("the envelope never leaves its first level in the chain run")
    # the first level is the warm-up from the operating point
    return periods, [periods[last - 1] for first, last in runs[1:] if last - first >= 2]


def period_timing(wave, start, end):
    """Edges of one period: end of rst, pwm rise and fall, and the ramp crossing env (None if the ramp stays below)."""
    time, vdd = wave["time"], wave["v(vdd)"]
    rst_end = first_after(level_crossings(time, wave["v(xdut.rst)"], vdd, 0.5, -1), start, end)
    if rst_end is None:
        raise MeasureError(f"no end of rst in the period at {start:.4g} s")
    rise = first_after(level_crossings(time, wave["v(pwm)"], vdd, 0.5, +1), rst_end, end)
    if rise is None:
        raise MeasureError(f"no pwm rise in the period at {start:.4g} s")
    cross = first_after(crossings(time, wave["v(xdut.ramp)"] - wave["v(env)"], +1), rst_end, end)
    fall = first_after(level_crossings(time, wave["v(pwm)"], vdd, 0.5, -1), rise, end + 0.5 * (end - start))
    if fall is None:
        raise MeasureError(f"no pwm fall after the rise at {rise:.4g} s")
    return rst_end, rise, cross, fall


def pulse_area(time, pwm, vdd, rise, fall):
    """Area of one pwm pulse over vdd, less its width at 50%."""
    start, stop = rise - EDGE_MARGIN, fall + EDGE_MARGIN
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 4:
        raise MeasureError(f"too few samples on the pulse at {rise:.4g} s")
    area = np.trapezoid(pwm[inside] / vdd[inside], time[inside])
    return float(area - (fall - rise))


def filter_fit(time, pwm, filt1, filt2, start):
    """Time constants (r1_c1, r2_c1, r2_c2) of the two sections, by least squares on the integrated equations.

    C1 dv1/dt = (u - v1)/R1 - (v1 - v2)/R2 and C2 dv2/dt = (v1 - v2)/R2, integrated over windows.
    """
    inside = time >= start
    t, u, v1, v2 = time[inside], pwm[inside], filt1[inside], filt2[inside]
    if t.size < 20 or t[-1] - t[0] < 20 * FILTER_WINDOW:
        raise MeasureError("too short a filter record to fit")

    def integral(signal):
        return np.concatenate(([0.0], np.cumsum(0.5 * (signal[1:] + signal[:-1]) * np.diff(t))))

    grid = np.arange(t[0], t[-1], FILTER_WINDOW)
    drive = np.diff(np.interp(grid, t, integral(u - v1)))
    coupling = np.diff(np.interp(grid, t, integral(v1 - v2)))
    step1 = np.diff(np.interp(grid, t, v1))
    step2 = np.diff(np.interp(grid, t, v2))

    (a, b), *_ = np.linalg.lstsq(np.column_stack([drive, -coupling]), step1, rcond=None)
    c = float(np.dot(coupling, step2) / np.dot(coupling, coupling))
    if min(a, b, c) <= 0:
        raise MeasureError(f"filter fit gave a non-positive rate ({a:.3g}, {b:.3g}, {c:.3g} 1/s)")
    return 1.0 / a, 1.0 / b, 1.0 / c


def chain_figures(wave):
    """Code, slope, delays, start step, cut, pulse area, filter and divider of a chain run."""
    time, vdd, pwm = wave["time"], wave["v(vdd)"], wave["v(pwm)"]
    code = held_code(wave)
    periods, judged = chain_periods(wave)

    cuts, levels = [], []
    for start, end in periods:
        rst_end, rise, cross, fall = period_timing(wave, start, end)
        if cross is None and fall > end:
            cuts.append(fall - end)
    if not cuts:
        raise MeasureError("no pulse in the chain run was ended by the next blank")

    blanks = level_crossings(time, wave["v(xdut.blank)"], vdd, 0.5, +1)
    for start, end in judged:
        rst_end, rise, cross, fall = period_timing(wave, start, end)
        blank = first_after(blanks, rise)
        if cross is None or (blank is not None and blank < fall):
            continue   # ended by the next blank, not by the comparator
        step, _ = start_step(time, wave["v(xdut.ramp)"], wave["v(vbot)"], rst_end, FIT_FROM, FIT_TO)
        levels.append({
            "env": mean_over(time, wave["v(env)"], start + ENV_SETTLE, end),
            "vbot": mean_over(time, wave["v(vbot)"], rst_end, cross),
            "t_reset": rst_end - start,
            "t_rise": rise - rst_end,
            "fall": fall - rst_end,
            "step": step,
            "area": pulse_area(time, pwm, vdd, rise, fall),
        })
    if len(levels) < 4:
        raise MeasureError(f"only {len(levels)} envelope levels ended by the comparator in the chain run")

    # fall = (env - vbot - Vped - Vos) / S + t_fall, so its slope over the levels is 1/S
    above = np.array([level["env"] - level["vbot"] for level in levels])
    falls = np.array([level["fall"] for level in levels])
    gain, intercept = np.polyfit(above, falls, 1)
    if gain <= 0:
        raise MeasureError(f"the pwm fall does not move later with env ({gain:.3g} s/V)")
    residual = falls - np.polyval([gain, intercept], above)

    if np.any(wave["v(hold)"] > 0.5 * vdd):
        raise MeasureError("the precharge is on in the chain run")
    filtered = time > FILTER_WINDOW
    return {
        "code": code,
        "slope": 1.0 / gain,
        "intercept": intercept,
        "fit_residual": float(np.abs(residual).max()),
        "vdd": float(np.mean(vdd)),
        "vbot": float(np.mean([level["vbot"] for level in levels])),
        "ramp_step": float(np.mean([level["step"] for level in levels])),
        "t_reset": float(np.mean([level["t_reset"] for level in levels])),
        "t_rise": float(np.mean([level["t_rise"] for level in levels])),
        "t_area": float(np.mean([level["area"] for level in levels])),
        "t_cut": float(max(cuts)),
        "filter": filter_fit(time, pwm, wave["v(xdut.xdetector.filt1)"], wave["v(xdut.xdetector.filt2)"],
                             FILTER_WINDOW),
        "divider": float(np.mean(wave["v(xdut.xdetector.vref)"][filtered] / vdd[filtered])),
    }


# OPERATING POINTS

def dac_currents(wave):
    """Ramp current at code 0 and the weight of each bit, from the sweep through codes 0 1 3 7 15 31 63."""
    sweep, current = wave["v(sweep)"], wave["i(vramp)"]
    values = []
    for step in range(7):
        index = np.nonzero(np.abs(sweep - step) < 1e-6)[0]
        if index.size != 1:
            raise MeasureError(f"the DAC sweep holds {index.size} points at step {step}")
        values.append(float(current[index[0]]))
    weights = np.diff(values)
    if values[0] <= 0 or np.any(weights <= 0):
        raise MeasureError(f"DAC currents are not positive and rising: {values}")
    return values[0], [float(weight) for weight in weights]


def code_current(base, weights, code):
    return base + sum(weight for bit, weight in enumerate(weights) if code >> bit & 1)


def trip_offset(wave):
    """Ramp pin minus env where pwm falls through half the supply, from the DC sweep."""
    pin, pwm, vdd = wave["v(input)"], wave["v(pwm)"], wave["v(vdd)"]
    trips = crossings(pin, pwm - 0.5 * vdd, -1)
    if trips.size != 1:
        raise MeasureError(f"pwm falls through half the supply {trips.size} times in the trip sweep")
    return float(trips[0] - np.interp(trips[0], pin, wave["v(env)"]))


# STRONGARM

def strongarm_offset(wave):
    """Latch input (filt2 - ref2) at which the decision flips, mean of the upward and downward sweeps."""
    time, vdd = wave["time"], wave["v(vdd)"]
    strobes = level_crossings(time, wave["v(strobe)"], vdd, 0.5, +1)
    if strobes.size < 10:
        raise MeasureError(f"only {strobes.size} strobes in the StrongARM run")
    latch_input = wave["v(xdet.filt2)"] - wave["v(xdet.ref2)"]
    inputs = np.interp(strobes, time, latch_input)
    read = strobes + DECISION_DELAY
    if read[-1] > time[-1]:
        raise MeasureError("the StrongARM run ends before the last decision is read")
    decisions = np.interp(read, time, wave["v(high)"]) > 0.5 * np.interp(read, time, vdd)
    return flip_offset(inputs, decisions)


def flip_offset(inputs, decisions):
    """Offset from one low-to-high and one high-to-low flip of the decisions, midway between strobes."""
    decisions = np.asarray(decisions, dtype=bool)
    if decisions[0] or decisions[-1]:
        raise MeasureError("the sweep does not start and end with a low decision")
    changes = np.nonzero(decisions[1:] != decisions[:-1])[0]
    if changes.size != 2:
        raise MeasureError(f"the decision changes {changes.size} times, expected twice")
    up, down = ((inputs[index] + inputs[index + 1]) / 2 for index in changes)
    return float((up + down) / 2)


# PARAMETERS

def combine(chain, base, weights, trip, latch):
    """Model parameters from the figures of the three decks."""
    scale = chain["slope"] / code_current(base, weights, chain["code"])
    offset = -trip
    r1_c1, r2_c1, r2_c2 = chain["filter"]
    params = {
        "vdd": chain["vdd"],
        "vbot": chain["vbot"],
        "slope_base": scale * base,
        **{f"slope_bit{bit}": scale * weight for bit, weight in enumerate(weights)},
        "ramp_step": chain["ramp_step"],
        "comparator_offset": offset,
        "t_reset": chain["t_reset"],
        "t_rise": chain["t_rise"],
        "t_fall": chain["intercept"] + (chain["ramp_step"] + offset) / chain["slope"],
        "t_cut": chain["t_cut"],
        "t_area": chain["t_area"],
        "r1_c1": r1_c1,
        "r2_c1": r2_c1,
        "r2_c2": r2_c2,
        "divider": chain["divider"],
        "strongarm_offset": latch,
    }
    return {name: float(params[name]) for name in NAMES}


def parameters_from(folder, latch=None):
    """Model parameters from the data that the decks wrote in folder, with latch as the StrongARM
    offset where given in place of the StrongARM deck's."""
    chain = chain_figures(read_wrdata(os.path.join(folder, "param_chain.dat"), [
        "v(clk)", "v(xdut.rst)", "v(xdut.blank)", "v(xdut.ramp)", "v(vbot)", "v(env)", "v(pwm)", "v(vdd)",
        "v(hold)", "v(xdut.xdetector.filt1)", "v(xdut.xdetector.filt2)", "v(xdut.xdetector.vref)"]
        + [f"v(trim{bit})" for bit in range(5, -1, -1)]))
    base, weights = dac_currents(read_sweep(os.path.join(folder, "param_dc_dac.dat"), ["v(sweep)", "i(vramp)"]))
    trip = trip_offset(read_sweep(os.path.join(folder, "param_dc_trip.dat"),
                                  ["v(input)", "v(env)", "v(pwm)", "v(vdd)"]))
    if latch is None:
        latch = strongarm_offset(read_wrdata(os.path.join(folder, "param_strongarm.dat"),
                                             ["v(vdd)", "v(strobe)", "v(high)", "v(xdet.filt2)", "v(xdet.ref2)"]))
    return combine(chain, base, weights, trip, latch), chain, base, weights


def plusargs(params):
    missing = [name for name in NAMES if name not in params]
    if missing:
        raise MeasureError(f"no value for {', '.join(missing)}")
    return [f"+{name}={params[name]:.9g}" for name in NAMES]


def measure(temp=None, seed=None, folder=None, jobs=1, latch=None):
    """Run the parameter decks at the corner of the environment and return the model's parameters.

    temp (C) replaces the corner's temperature and seed its mismatch seed (mismatch headers only). The
    decks run at most jobs at a time, one by default so that a bench takes one of signoff's jobs, in
    folder (default $SIGNOFF_DIR/params, or params_<temp>C with a temperature). A given latch (V)
    stands for the StrongARM offset, and the StrongARM deck is then not run. The parameters are also
    written there as plusargs (model.plusargs) with the figures behind them (params.txt).
    """
    try:
        header_path = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        name = "params" if temp is None else f"params_{temp:g}C"
        folder = folder or os.path.join(os.environ["SIGNOFF_DIR"], name)
    except KeyError as error:
        raise MeasureError(f"{error.args[0]} is not set; run under signoff") from error
    os.makedirs(folder, exist_ok=True)
    with open(header_path) as handle:
        header = handle.read()

    texts = {
        "chain": assemble(DECKS["chain"], corner_header(header, temp, seed), netlist),
        "dc": assemble(DECKS["dc"], corner_header(header, temp, seed), netlist),
    }
    if latch is None:
        texts["strongarm"] = assemble(DECKS["strongarm"],
                                      corner_header(header, temp, seed, STRONGARM_SEED_SHIFT), netlist)
    with ThreadPoolExecutor(max_workers=max(1, min(jobs, 3))) as pool:
        runs = [pool.submit(run_deck_kept, name, text, folder) for name, text in texts.items()]
        for run in runs:
            run.result()

    params, chain, base, weights = parameters_from(folder, latch)

    with open(os.path.join(folder, "model.plusargs"), "w") as handle:
        handle.write("\n".join(plusargs(params)) + "\n")
    with open(os.path.join(folder, "params.txt"), "w") as handle:
        handle.write(f"temp = {temp if temp is not None else os.environ.get('SIGNOFF_TEMP', '')}\n")
        handle.write(f"chain_code = {chain['code']}\n")
        handle.write(f"chain_slope_mv_ns = {1e-6 * chain['slope']:.4f}\n")
        handle.write(f"fall_fit_residual_ps = {1e12 * chain['fit_residual']:.2f}\n")
        handle.write(f"dac_current_code0_ua = {1e6 * base:.4f}\n")
        handle.write(f"dac_weights_ua = {' '.join(f'{1e6 * w:.4f}' for w in weights)}\n")
        for name in NAMES:
            handle.write(f"{name} = {params[name]:.9g}\n")
    return params


def main():
    try:
        params = measure()
    except MeasureError as error:
        print(f"model_params: {error}", file=sys.stderr)
        return 1
    for name in NAMES:
        print(f"{name} = {params[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
