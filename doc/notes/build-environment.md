# Build: Python packages from a clean environment

## Failure

On a clean clone with an empty HOME, `.ci/run` stopped after 15 s at test
collection (2026-12-20): tools/plot_datasheet.py imports matplotlib, which
requirements.txt did not list. The machine that had run the check before had
matplotlib installed by hand, which hid the missing line. The CI script
installed requirements.txt into the machine's own Python, so anything already
there counted.

## Fix

- `make venv` creates build/venv from the machine's python3 and installs
  requirements.txt into it. Every target that runs Python depends on it, and
  the Makefile puts build/venv/bin first on PATH, so the configurations'
  `python3 tools/...` and the tests run from it too.
- requirements.txt pins every package, the dependencies of numpy, pytest,
  klayout and matplotlib included. The kit's PCell library asks for psutil,
  so it is listed with klayout.
- `.ci/run` keeps its apt step (make, patch, python3-venv) and calls
  `make check`, which builds the environment first.

`make test` then built the environment and passed the 123 Python tests of
the time. The flow (`make -s -C flow`) and the layout ran with build/venv
first on PATH, and the flow gave the same slack and violations as before.
