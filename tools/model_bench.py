#!/usr/bin/env python3
import os
import re
import resource
import subprocess
import sys
import time

import numpy as np

from held_code_post import BLANK, RAMP, TRIM, held_code, held_sweep
from measure import MeasureError, read_wrdata
from model_params import assemble, measure, plusargs, run_deck

SOURCES = ["model/scaduty_model_tb.sv", "model/scaduty_model.sv", "rtl/scaduty_cal.sv"]
HELD_CODE_DECK = "benches/held_code.sp"
LEVELS = [0.15, 0.30, 0.50, 0.70, 0.85]   # ideal duties compared


# MODEL

def compile_model(folder):
    binary = os.path.join(folder, "scaduty_model_tb")
    result = subprocess.run(["iverilog", "-g2012", "-o", binary] + SOURCES, capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasureError(f"iverilog failed: {result.stderr.strip()}")
    return binary


def parse_model_output(text):
    """Code, calibration time (us) and {ideal duty: mean duty} from the model testbench's output."""
    codes = re.findall(r"^cal_code = (\d+)$", text, re.M)
    times = re.findall(r"^cal_time_us = ([-+0-9.eE]+)$", text, re.M)
    if len(codes) != 1 or len(times) != 1:
        raise MeasureError("the model testbench printed no single cal_code and cal_time_us")
    duties = {}
    for env, duty in re.findall(r"^level ([0-9.]+) V: duty ([-+0-9.eE]+)$", text, re.M):
        ideal = round((float(env) - 0.1) / 0.2, 3)
        if ideal in duties:
            raise MeasureError(f"the model testbench printed the level {env} V twice")
        duties[ideal] = float(duty)
    missing = [level for level in LEVELS + [0.80] if level not in duties]
    if missing:
        raise MeasureError(f"the model testbench printed no duty at {missing}")
    return int(codes[0]), float(times[0]), duties


def run_model(params, folder):
    """Calibrate the model with the SAR logic and sweep the levels: (code, time in us, {ideal: duty})."""
    binary = compile_model(folder)
    result = subprocess.run(["vvp", "-n", binary] + plusargs(params), capture_output=True, text=True)
    with open(os.path.join(folder, "model.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise MeasureError(f"the model testbench failed (exit {result.returncode}), see {folder}/model.log")
    return parse_model_output(result.stdout)


# TRANSISTORS

def held_code_deck(code):
    with open(HELD_CODE_DECK) as handle:
        text = handle.read()
    if len(re.findall(r"^\.param code=\d+$", text, re.M)) != 1:
        raise MeasureError(f"{HELD_CODE_DECK} has no single '.param code=N' line")
    return re.sub(r"^\.param code=\d+$", f".param code={code}", text, flags=re.M)


def transistor_duties(code, folder):
    """Mean duty at each level of the whole circuit on transistors with the code held: {ideal: duty}."""
    deck = os.path.join(folder, "held_code_deck.sp")
    with open(deck, "w") as handle:
        handle.write(held_code_deck(code))
    with open(os.environ["SIGNOFF_HEADER"]) as handle:
        header = handle.read()
    text = assemble(deck, header, os.environ["SIGNOFF_NETLIST"])
    run_deck("held_code", text, folder)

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
    except (MeasureError, OSError) as error:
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
