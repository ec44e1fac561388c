#!/usr/bin/env python3
import os
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = ["rtl/scaduty_cal.sv", "model/scaduty_model.sv", "tb/scaduty_model_run_tb.sv"]
PERIOD = 7.142e-9                      # s, the testbench clock
VBOT = 0.1
SPAN = 0.2

LEVELS = [0.13, 0.16, 0.20, 0.24, 0.26, 0.27]   # V, 15 to 85% and 80%
PERIODS_EACH = 12
SETTLE_PERIODS = 2                     # left out of each level's mean


class ModelRunError(Exception):
    pass


def ideal_duty(env):
    return (env - VBOT) / SPAN


# MODEL RUNS IN ICARUS

def model_run_folder():
    """Own folder under $SIGNOFF_DIR, beside the parameter decks."""
    if not os.environ.get("SIGNOFF_DIR"):
        raise ModelRunError("SIGNOFF_DIR is not set; run this bench through signoff")
    return os.path.join(os.environ["SIGNOFF_DIR"], "model_runs")


def compile_bench(work):
    os.makedirs(work, exist_ok=True)
    binary = os.path.join(work, "model_run.vvp")
    command = ["iverilog", "-g2012", "-s", "scaduty_model_run_tb", "-o", binary]
    result = subprocess.run(command + [os.path.join(ROOT, source) for source in SOURCES],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelRunError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return binary


def read_code(log):
    """Code and cycles from the testbench's 'calibrated code N after M cycles' line."""
    for line in log.splitlines():
        words = line.split()
        if len(words) == 6 and words[:2] == ["calibrated", "code"] and words[3] == "after":
            if not (words[2].isdigit() and words[4].isdigit()):
                raise ModelRunError(f"unreadable calibration line: {line!r}")
            return int(words[2]), int(words[4])
    raise ModelRunError("no calibrated code in the model run's output")


def read_cal_time(log):
    """Release of rst_n to done, in us, from the testbench's 'cal_time_us = T' line."""
    for line in log.splitlines():
        words = line.split()
        if len(words) == 3 and words[:2] == ["cal_time_us", "="]:
            try:
                value = float(words[2])
            except ValueError:
                raise ModelRunError(f"unreadable calibration time: {line!r}") from None
            if not 0.0 < value < 100.0:
                raise ModelRunError(f"calibration time out of range: {line!r}")
            return value
    raise ModelRunError("no calibration time in the model run's output")


def read_duties(text, expected):
    """Rows of (envelope V, duty) from the testbench's duty file."""
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        try:
            if len(fields) != 2:
                raise ValueError
            env, duty = float(fields[0]), float(fields[1])
        except ValueError:
            raise ModelRunError(f"duty file line {number} unreadable: {line!r}") from None
        if not (0.0 <= duty <= 1.0) or not (0.0 <= env <= 1.2):
            raise ModelRunError(f"duty file line {number} out of range: {line!r}")
        rows.append((env, duty))
    if len(rows) != expected:
        raise ModelRunError(f"{len(rows)} periods in the duty file, expected {expected}")
    return rows


def run_model(binary, plusargs, work, name, envelope=(), code=None):
    """Runs the model with the calibration logic. Without code it calibrates at
    80% first and returns the code, cycles and time in us; with code it holds that code.
    The duty of every envelope period comes back as (env, duty) rows."""
    command = ["vvp", "-n", binary] + list(plusargs)
    duty_path = os.path.join(work, f"{name}.duty")
    if envelope:
        envelope_path = os.path.join(work, f"{name}.env")
        with open(envelope_path, "w") as file:
            file.writelines(f"{value:.6f}\n" for value in envelope)
        command += [f"+envelope={envelope_path}", f"+duties={duty_path}"]
    if code is not None:
        command.append(f"+code={code}")

    result = subprocess.run(command, capture_output=True, text=True, cwd=work)
    with open(os.path.join(work, f"{name}.log"), "w") as file:
        file.write(" ".join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise ModelRunError(f"model run {name} failed:\n{result.stdout}{result.stderr}")

    calibration = None if code is not None else read_code(result.stdout) + (read_cal_time(result.stdout),)
    rows = []
    if envelope:
        with open(duty_path) as file:
            rows = read_duties(file.read(), len(envelope))
    return calibration, rows


# MEASUREMENT

def level_envelope():
    return [level for level in LEVELS for _ in range(PERIODS_EACH)]


def level_means(rows):
    """Mean duty at each level, leaving out the first periods of each."""
    if len(rows) != len(LEVELS) * PERIODS_EACH:
        raise ModelRunError(f"{len(rows)} periods, expected {len(LEVELS) * PERIODS_EACH}")
    means = {}
    for index, level in enumerate(LEVELS):
        block = rows[index * PERIODS_EACH:(index + 1) * PERIODS_EACH]
        if any(abs(env - level) > 1e-6 for env, _ in block):
            raise ModelRunError(f"envelope of the {level} V periods does not read {level} V")
        kept = [duty for _, duty in block[SETTLE_PERIODS:]]
        means[level] = sum(kept) / len(kept)
    return means


