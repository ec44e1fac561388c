#!/usr/bin/env python3
import argparse
import os
import subprocess
import sys

from figures import number, pick, read_figures, read_levels, runs, table
from measure import MeasureError

CONFIG = "sweeps/drift.toml"
OTHER_END = {"ss_cold": "ss_hot", "ss_hot": "ss_cold"}
LIMIT_PCT = 4.0
LEVELS = [0.15, 0.3, 0.5, 0.7, 0.8, 0.85]


def signoff_sim(bench, corner, spice, out, extra=()):
    return ["signoff", "sim", CONFIG, bench, "--corner", corner, "-D", f"spice={spice}", "--out", out, *extra]


def calibrated_codes(out):
    codes = {}
    for corner in OTHER_END:
        folder = runs(out, "pwm").get(corner)
        if folder is None:
            raise MeasureError(f"no pwm run at {corner} under {out}")
        codes[corner] = int(pick(read_figures(folder), ["cal_code"], folder)[0])
    return codes


def held_run(out, corner):
    found = list(runs(out, "held_code").values())
    if len(found) != 1:
        raise MeasureError(f"expected one held-code run at {corner} under {out}, found {len(found)}")
    return found[0]


def result_rows(calibration, held, codes):
    """One row for each calibration end: the run at that end, then the code held at the other."""
    rows = []
    for corner, code in codes.items():
        for where, folder, bench in [(corner, runs(calibration, "pwm")[corner], "pwm"),
                                     (OTHER_END[corner], held_run(held[corner], OTHER_END[corner]), "held_code")]:
            error, bad = pick(read_figures(folder), ["duty_error_pct", "bad_pulses"], folder)
            means = read_levels(folder)
            missing = [level for level in LEVELS if level not in means]
            if missing:
                raise MeasureError(f"{folder}: no mean duty at {missing}")
            rows.append((corner, code, where, bench, error, int(bad), [means[level] for level in LEVELS]))
    return rows


def main():
    parser = argparse.ArgumentParser(description="Calibrate at one temperature, hold the code at the other.")
    parser.add_argument("--spice", default="spice", help="folder of the block schematics")
    parser.add_argument("--out", default="build/runs/drift")
    parser.add_argument("--jobs", type=int, default=2, help="runs side by side, at most 2 are used")
    args = parser.parse_args()

    calibration = os.path.join(args.out, "calibration")
    held = {corner: os.path.join(args.out, f"held_{OTHER_END[corner]}") for corner in OTHER_END}
    try:
        jobs = str(max(1, min(args.jobs, 2)))
        subprocess.run(signoff_sim("pwm", ",".join(OTHER_END), args.spice, calibration, ["-j", jobs]), check=False)
        codes = calibrated_codes(calibration)

        # held-code runs, side by side when two jobs are allowed
        commands = [signoff_sim("held_code", OTHER_END[corner], args.spice, held[corner], ["--at", f"code={code}"])
                    for corner, code in codes.items()]
        if jobs == "1":
            for command in commands:
                subprocess.run(command, check=False)
        else:
            for job in [subprocess.Popen(command) for command in commands]:
                job.wait()
        rows = result_rows(calibration, held, codes)
    except MeasureError as error:
        print(f"drift: {error}", file=sys.stderr)
        return 1

    header = ["calibrated at", "code", "run at", "duty error (%)", "bad pulses"]
    header += [f"{round(100 * level)}%" for level in LEVELS]
    print(table(header, [[corner, str(code), where, f"{error:.2f}", str(bad)] + [f"{100 * m:.2f}" for m in means]
                         for corner, code, where, _, error, bad, means in rows]))
    worst = max(row[4] for row in rows if row[3] == "held_code")
    print(f"drift: worst duty error with the code held at the other end {worst:.2f}% (limit {number(LIMIT_PCT)}%)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
