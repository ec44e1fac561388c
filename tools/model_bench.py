#!/usr/bin/env python3
import os
import re
import resource
import sys
import time

import numpy as np

from held_code_post import BLANK, RAMP, TRIM, held_code, held_sweep
from measure import MeasureError, read_wrdata
from model_params import assemble, measure, plusargs, run_deck
from model_run import ModelRunError, compile_bench, ideal_duty, level_envelope, level_means
from model_run import run_model as run_icarus

HELD_CODE_DECK = "benches/held_code.sp"
LEVELS = [0.15, 0.30, 0.50, 0.70, 0.85]   # ideal duties compared


# MODEL

def run_model(params, folder):
    """Calibrate the model with the SAR logic and sweep the levels: (code, time in us, {ideal: duty})."""
    work = os.path.join(folder, "model_runs")
    binary = compile_bench(work)
    (code, _, cal_time), rows = run_icarus(binary, plusargs(params), work, "levels", level_envelope())
    duties = {round(ideal_duty(env), 3): duty for env, duty in level_means(rows).items()}
    return code, cal_time, duties


# TRANSISTORS

def deck_with_code(path, code):
    """The text of the deck at path with its '.param code=N' line set to code."""
    with open(path) as handle:
        text = handle.read()
    if len(re.findall(r"^\.param code=\d+$", text, re.M)) != 1:
        raise MeasureError(f"{path} has no single '.param code=N' line")
    return re.sub(r"^\.param code=\d+$", f".param code={code}", text, flags=re.M)


def run_with_code(path, name, code, folder):
    """Run the deck at path with the code held, as name in folder, under signoff's header and netlist."""
    deck = os.path.join(folder, f"{name}_deck.sp")
    with open(deck, "w") as handle:
        handle.write(deck_with_code(path, code))
    with open(os.environ["SIGNOFF_HEADER"]) as handle:
        header = handle.read()
    run_deck(name, assemble(deck, header, os.environ["SIGNOFF_NETLIST"]), folder)


def transistor_duties(code, folder):
    """Mean duty at each level of the whole circuit on transistors with the code held: {ideal: duty}."""
    run_with_code(HELD_CODE_DECK, "held_code", code, folder)

    wave = read_wrdata(os.path.join(folder, "held_code.dat"),
                       ["v(clk)", "v(env)", "v(env_source)", "v(pwm)", "v(vdd)", BLANK, RAMP] + TRIM)
    held = held_code(wave)
    if held != code:
        raise MeasureError(f"the held-code run ended at code {held}, not {code}")
    evaluated, bad, groups = held_sweep(wave)
    if bad:
        raise MeasureError(f"{bad} bad pulses in the held-code run")
    return {ideal: float(np.mean(duties)) for ideal, duties in groups.items()}


# COMPARISON

def duty_gap(transistor, model):
    """Worst absolute difference of the mean duties over the compared levels, as a fraction."""
    gaps = []
    for level in LEVELS:
        near_t = [ideal for ideal in transistor if abs(ideal - level) < 0.005]
        near_m = [ideal for ideal in model if abs(ideal - level) < 0.005]
        if len(near_t) != 1 or len(near_m) != 1:
            raise MeasureError(f"no single transistor and model duty at {level:.0%}")
        gaps.append(abs(transistor[near_t[0]] - model[near_m[0]]))
    return max(gaps)


def level_duty(duties, level):
    return next(duty for ideal, duty in duties.items() if abs(ideal - level) < 0.005)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or "SIGNOFF_HEADER" not in os.environ or "SIGNOFF_NETLIST" not in os.environ:
        print("model_bench: run under signoff (SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST)", file=sys.stderr)
        return 1
    try:
        start = time.monotonic()
        params = measure(folder=os.path.join(folder, "params"))
        measured = time.monotonic()
        code, cal_time, model = run_model(params, folder)
        modelled = time.monotonic()
        transistor = transistor_duties(code, folder)
        gap = duty_gap(transistor, model)
    except (MeasureError, ModelRunError, OSError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    done = time.monotonic()

    for name, value in params.items():
        print(f"parameter {name}: {value:.6g}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"wall time: parameters {measured - start:.0f} s, model {modelled - measured:.1f} s, "
          f"held code {done - modelled:.0f} s; simulator CPU time {children.ru_utime + children.ru_stime:.0f} s")
    print(f"model_code = {code}")
    print(f"model_cal_time_us = {cal_time:.4f}")
    for level in LEVELS:
        print(f"transistor_duty_{round(100 * level)}_pct = {100 * level_duty(transistor, level):.3f}")
        print(f"model_duty_{round(100 * level)}_pct = {100 * level_duty(model, level):.3f}")
    print(f"duty_gap_pct = {100 * gap:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
