#!/usr/bin/env python3
import os
import subprocess
import sys

import model_params
from measure import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = ["rtl/scaduty_cal.sv", "model/scaduty_model.sv", "tb/scaduty_model_run_tb.sv"]
PERIOD = 7.142e-9                      # s, the testbench clock
VBOT = 0.1
SPAN = 0.2

LEVELS = [0.13, 0.16, 0.20, 0.24, 0.26, 0.27]   # V, 15 to 85% and 80%
TEMPS = [-40.0, 105.0]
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
    """Code from the testbench's 'calibrated code N after M cycles' line."""
    for line in log.splitlines():
        words = line.split()
        if len(words) == 6 and words[:2] == ["calibrated", "code"] and words[3] == "after":
            if not (words[2].isdigit() and words[4].isdigit()):
                raise ModelRunError(f"unreadable calibration line: {line!r}")
            return int(words[2]), int(words[4])
    raise ModelRunError("no calibrated code in the model run's output")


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
    80% first and returns the code and cycles; with code it holds that code.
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

    calibration = None if code is not None else read_code(result.stdout)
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


def worst_error(means):
    """Largest |mean duty - ideal| over the levels, as (level, error)."""
    if not means:
        raise ModelRunError("no levels to judge")
    return max(((level, abs(mean - ideal_duty(level))) for level, mean in means.items()),
               key=lambda item: item[1])


def worst_of(errors):
    """Largest error of several runs, as (run, level, error)."""
    if not errors:
        raise ModelRunError("no runs to judge")
    return max(((run, level, error) for run, (level, error) in errors.items()), key=lambda item: item[2])


def main():
    try:
        work = model_run_folder()
        corner_temp = float(os.environ["SIGNOFF_TEMP"])
        binary = compile_bench(work)

        # calibration at the corner
        params = {corner_temp: model_params.measure(folder=os.path.join(work, f"params_{corner_temp:g}"))}
        (code, cycles), _ = run_model(binary, model_params.plusargs(params[corner_temp]), work, "calibration")

        # code held at both ends of the range, same process, supply and passives
        means, errors = {}, {}
        for temp in TEMPS:
            if temp not in params:
                params[temp] = model_params.measure(temp=temp, folder=os.path.join(work, f"params_{temp:g}"))
            _, rows = run_model(binary, model_params.plusargs(params[temp]), work, f"held_{temp:g}",
                                level_envelope(), code)
            means[temp] = level_means(rows)
            errors[temp] = worst_error(means[temp])
        temp, level, error = worst_of(errors)
    except (ModelRunError, MeasureError, OSError, KeyError, ValueError) as failure:
        print(f"model_drift: {failure}", file=sys.stderr)
        return 1

    print(f"model: calibrated at {corner_temp:g} C to code {code} in {cycles} cycles")
    print("run at | " + " | ".join(f"{100 * ideal_duty(level):.0f}%" for level in LEVELS) + " | worst error")
    for run in TEMPS:
        print(f"{run:g} C | " + " | ".join(f"{100 * means[run][level]:.2f}" for level in LEVELS)
              + f" | {100 * errors[run][1]:.2f}% at {100 * ideal_duty(errors[run][0]):.0f}%")
    print(f"worst at {temp:g} C and {100 * ideal_duty(level):.0f}%")
    print(f"cal_code = {code}")
    print(f"drift_cold_pct = {100 * errors[TEMPS[0]][1]:.3f}")
    print(f"drift_hot_pct = {100 * errors[TEMPS[1]][1]:.3f}")
    print(f"drift_error_pct = {100 * error:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
