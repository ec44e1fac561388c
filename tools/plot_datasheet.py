#!/usr/bin/env python3
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from figures import pick, read_figures
from measure import MeasureError, level_crossings, read_wrdata
from pwm_post import TRIM

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]


def small_figure():
    return plt.subplots(figsize=(6, 3.2), dpi=100)


def finish(figure, axes, output):
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output)


# CALIBRATION CODE

def trim_code(wave):
    code = np.zeros_like(wave["time"])
    for name in TRIM:
        code = 2 * code + (wave[name] > 0.5 * wave["v(vdd)"])
    return code


def calibration_plot(runs, output):
    figure, axes = small_figure()
    for corner in CORNERS:
        wave = read_wrdata(runs / corner / "pwm.dat", ["v(vdd)", "v(done)"] + TRIM)
        time = wave["time"] * 1e6
        keep = (time > 0.05) & (time < 1.75)
        axes.step(time[keep], trim_code(wave)[keep], where="post", label=corner, linewidth=1)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("trim code")
    axes.set_ylim(0, 64)
    axes.set_title("Calibration code after rst_n rises at 0.1 us (core extracted, pwm bench)", fontsize=9)
    finish(figure, axes, output)


# DRIVER EDGES

def edges_plot(runs, output):
    figure, (rise, fall) = plt.subplots(1, 2, figsize=(6, 3.2), dpi=100, sharey=True)
    for corner in CORNERS:
        wave = read_wrdata(runs / corner / "edges.dat", ["v(pwm)", "v(vdd)"])
        time, pwm, vdd = wave["time"], wave["v(pwm)"], wave["v(vdd)"]
        ups = level_crossings(time, pwm, vdd, 0.5, +1)
        downs = level_crossings(time, pwm, vdd, 0.5, -1)
        if ups.size < 2 or downs.size < 2:
            raise MeasureError(f"{corner}: too few pwm edges")
        for axes, centre in ((rise, ups[-1]), (fall, downs[-1])):
            window = np.abs(time - centre) < 0.4e-9
            axes.plot((time[window] - centre) * 1e12, pwm[window] / vdd[window], label=corner, linewidth=1)
    rise.set_title("pwm rising", fontsize=9)
    fall.set_title("pwm falling", fontsize=9)
    for axes in (rise, fall):
        axes.set_xlabel("time from 50% (ps)")
        axes.grid(True, linewidth=0.3)
    rise.set_ylabel("pwm / vdd")
    rise.legend(fontsize=8)
    figure.suptitle("Driver into 0.5 pF (core extracted, edges bench)", fontsize=9)
    figure.tight_layout()
    figure.savefig(output)


# OFFSET OVER SEEDS

def offset_values(folder):
    """offset_mv of every sample folder of an offset run, in seed order."""
    samples = sorted(folder.glob("*_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if len(samples) < 2:
        raise MeasureError(f"{folder}: fewer than two samples")
    return np.array([pick(read_figures(path), ["offset_mv"], path)[0] for path in samples])


def offset_plot(folder, output):
    offsets = offset_values(folder)
    figure, axes = small_figure()
    axes.plot(np.arange(1, offsets.size + 1), offsets, "o", markersize=4,
              label=f"sigma {offsets.std(ddof=1):.2f} mV, mean {offsets.mean():.2f} mV")
    axes.axhline(0, color="black", linewidth=0.5)
    axes.set_xlabel("mismatch seed")
    axes.set_ylabel("offset (mV)")
    axes.set_title(f"Comparator offset on {offsets.size} seeds at tt (core extracted, offset bench)", fontsize=9)
    finish(figure, axes, output)


def main():
    if len(sys.argv) != 4:
        print("usage: plot_datasheet.py calibration|edges|offset INPUT OUTPUT.png", file=sys.stderr)
        return 2
    kind, source, output = sys.argv[1], Path(sys.argv[2]), Path(sys.argv[3])
    plots = {"calibration": calibration_plot, "edges": edges_plot, "offset": offset_plot}
    if kind not in plots:
        print(f"unknown plot {kind}", file=sys.stderr)
        return 2
    try:
        plots[kind](source, output)
    except (MeasureError, OSError, KeyError, ValueError) as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
