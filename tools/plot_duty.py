#!/usr/bin/env python3
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

from measure import MeasureError, duty_sweep, first_after, level_crossings, read_wrdata
from pwm_post import TRIM, calibration

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
LIMIT = 4.0   # %, the specification's duty error


def corner_errors(path):
    wave = read_wrdata(path, ["v(clk)", "v(rst_n)", "v(env)", "v(pwm)", "v(vdd)", "v(done)"] + TRIM)
    _, done, _ = calibration(wave)
    evaluated, _ = duty_sweep(wave, after=done)
    return [(100 * ideal, 100 * (duty - ideal)) for _, _, duty, ideal in evaluated if duty is not None]


def main():
    runs = Path(sys.argv[1])
    output = Path(sys.argv[2])
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner in CORNERS:
        try:
            points = corner_errors(runs / corner / "pwm.dat")
        except MeasureError as error:
            print(f"plot_duty: {corner}: {error}", file=sys.stderr)
            return 1
        axes.plot(*zip(*points), "o", markersize=3, label=corner)

    for bound in (LIMIT, -LIMIT):
        axes.axhline(bound, color="black", linewidth=0.8, linestyle="--")
    axes.set_xlabel("ideal duty (%)")
    axes.set_ylabel("duty error (%)")
    axes.set_title("Duty error per period after calibration (core extracted, pwm bench)", fontsize=9)
    axes.set_xlim(10, 90)
    axes.set_ylim(-5, 5)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8, ncol=4, loc="lower center")
    figure.tight_layout()
    figure.savefig(output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
