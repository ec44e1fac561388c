#!/usr/bin/env python3
import argparse
import os
import re
import sys

from measure import MeasureError

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
LEVEL = re.compile(r"^level\s+([\d.]+)%: mean duty\s+([-\d.na]+)% over (\d+) periods$")
LOGS = ["run.log", "post.log"]


# READING

def read_figures(folder):
    """Every 'name = number' line of a run's logs; a name printed again takes its last value."""
    figures, found = {}, False
    for name in LOGS:
        path = os.path.join(folder, name)
        if not os.path.exists(path):
            continue
        found = True
        with open(path, errors="replace") as handle:
            for line in handle:
                match = FIGURE.match(line)
                if match:
                    figures[match.group(1)] = float(match.group(2))
    if not found:
        raise MeasureError(f"{folder}: no run.log or post.log")
    return figures


def pick(figures, names, where):
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasureError(f"{where}: no {', '.join(missing)}")
    return [figures[name] for name in names]


def read_levels(folder):
    """Mean duty per level, {ideal: mean}, both as fractions, from a post log."""
    path = os.path.join(folder, "post.log")
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    means = {}
    for line in lines:
        match = LEVEL.match(line.strip())
        if match:
            means[round(float(match.group(1)) / 100, 3)] = float(match.group(2)) / 100
    if not means:
        raise MeasureError(f"{path}: no duty levels")
    return means


# RUN FOLDERS

def natural_key(text):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", text)]


def runs(out, bench):
    """The run folders of one bench under a signoff output folder, {where: path}."""
    base = os.path.join(out, "spec", bench)
    try:
        names = sorted(os.listdir(base), key=natural_key)
    except OSError as error:
        raise MeasureError(f"no runs of {bench} under {out}: {error}") from error
    folders = {name: os.path.join(base, name) for name in names if os.path.isdir(os.path.join(base, name))}
    if not folders:
        raise MeasureError(f"no runs of {bench} under {out}")
    return folders


# TABLES

def number(value):
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    return f"{value:.4g}"


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def bench_table(out, bench, names):
    rows = []
    for where, folder in runs(out, bench).items():
        values = pick(read_figures(folder), names, folder)
        rows.append([where] + [number(value) for value in values])
    return table(["run"] + names, rows)


def main():
    parser = argparse.ArgumentParser(description="Table of figures by run of one bench.")
    parser.add_argument("out", help="signoff output folder")
    parser.add_argument("bench")
    parser.add_argument("names", nargs="+", help="figures, each required in every run")
    args = parser.parse_args()
    try:
        print(bench_table(args.out, args.bench, args.names))
    except MeasureError as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
