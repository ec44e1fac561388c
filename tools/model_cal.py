#!/usr/bin/env python3
import os
import re
import resource
import time
import sys

from measure import MeasureError
from model_bench import level_duty, run_model
from model_params import measure
from model_run import ModelRunError


def mismatch_header(path):
    with open(path) as handle:
        text = handle.read()
    return re.search(r"\bseed=\d+", text) and re.search(r"^\.lib\s+\S+\s+\S+_mismatch\b", text, re.M | re.I)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    if not folder or not header or "SIGNOFF_NETLIST" not in os.environ:
        print("model_cal: run under signoff (SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST)", file=sys.stderr)
        return 1
    if not os.environ.get("SIGNOFF_SEED") or not mismatch_header(header):
        print("model_cal: the header holds no mismatch seed; run with --samples", file=sys.stderr)
        return 1
    try:
        start = time.monotonic()
        params = measure(folder=os.path.join(folder, "params"))
        code, cal_time, duties = run_model(params, folder)
    except (MeasureError, ModelRunError, OSError) as error:
        print(f"model_cal: {error}", file=sys.stderr)
        return 1

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"wall time {time.monotonic() - start:.0f} s; simulator CPU time "
          f"{children.ru_utime + children.ru_stime:.0f} s")

    print(f"cal_time_us = {cal_time:.4f}")
    print(f"cal_code = {code}")
    print(f"duty_80_pct = {100 * level_duty(duties, 0.80):.3f}")
    print(f"comparator_offset_mv = {1e3 * params['comparator_offset']:.3f}")
    print(f"strongarm_offset_mv = {1e3 * params['strongarm_offset']:.3f}")
    print(f"slope_code0_mv_ns = {1e-6 * params['slope_base']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
