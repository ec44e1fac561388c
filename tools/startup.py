#!/usr/bin/env python3
import argparse
import sys

from figures import pick, read_figures, runs, table
from measure import MeasureError

NORMAL = "tt"
CASES = ["tt_late_clock", "tt_early_release"]
TOLERANCE = 1   # codes


def start_up_rows(out):
    """Code, calibration time and duty error of each case, with its distance from the normal code."""
    folders = runs(out, "pwm")
    missing = [name for name in [NORMAL] + CASES if name not in folders]
    if missing:
        raise MeasureError(f"no pwm run for {', '.join(missing)} under {out}")
    names = ["cal_code", "cal_time_us", "duty_error_pct"]
    figures = {name: pick(read_figures(folders[name]), names, folders[name]) for name in [NORMAL] + CASES}
    normal = int(figures[NORMAL][0])
    rows = []
    for name in [NORMAL] + CASES:
        code, time, error = figures[name]
        rows.append((name, int(code), normal, int(code) - normal, time, error))
    return rows


def main():
    parser = argparse.ArgumentParser(description="Final codes of the start-up cases against the normal calibration.")
    parser.add_argument("out", help="signoff output folder of sweeps/startup.toml")
    args = parser.parse_args()
    try:
        rows = start_up_rows(args.out)
    except MeasureError as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1

    header = ["case", "final code", "normal code", "difference", "calibration time (us)", "duty error (%)"]
    print(table(header, [[name, str(code), str(normal), f"{difference:+d}", f"{time:.3f}", f"{error:.2f}"]
                         for name, code, normal, difference, time, error in rows]))
    outside = [row[0] for row in rows if abs(row[3]) > TOLERANCE]
    if outside:
        print(f"startup: {', '.join(outside)} ended more than {TOLERANCE} code from the normal calibration")
        return 1
    print(f"startup: every case ended within {TOLERANCE} code of the normal calibration")
    return 0


if __name__ == "__main__":
    sys.exit(main())
