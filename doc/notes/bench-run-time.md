# Whole-circuit bench run time

## Failure

The first pwm run at tt took 13 minutes on one thread against the plan's 8, and
a second one was stopped after 12 minutes. The deck's `tran 2p` step capped the
time step at 2 ps, and ngspice also cut its truncation-error tolerance from 7 to 1
because the calibration logic runs as XSPICE devices (its log says "Reducing
trtol to 1 for xspice 'A' devices").

## Fix

The whole-circuit decks now step at 100 ps and leave the edges to the error
control, and the configuration sets `xtrtol=7`, which keeps the default tolerance
with XSPICE devices present. Over 400 ns of the same schematic deck this took the
run from 130 s to 59 s, and a whole pwm run now takes about 6 minutes. The same
design was not run at both step sizes, so the duty figures of the two settings
have not been compared.

## Whole check with the extracted core and the model

The run of `.ci/run` on a clean clone of 2026-12-20 (this machine, 8 cores)
took 58 minutes, against the 30 that CI aims at. The core's own configuration
took 8 minutes, the rows of scaduty.toml 33 and its three planted faults 18,
one after another. signoff starts the benches in the order of the rows, so
supply_step, whose stretch row comes last in the locked limits, waits for the
model benches and starts about 18 minutes in. Each whole-circuit run with the
extracted core takes 11 to 13 minutes side by side, and the skew fault reruns
the edges bench at every corner. This is listed as ci_time.
