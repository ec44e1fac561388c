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
the edges bench at every corner. This was listed as ci_time.

## Cutting the whole check

The benches below were changed to bring the whole check toward 30 minutes, and
each was run against its old version before the change was kept. Every run
here is of 2026-12-20 with the core extracted, on this machine with other runs
going. The old figures are those of the sign-off run of 346ba22 on a clean
clone. The runs by hand took that run's decks and changed only the lines named.

- The edges, offset and held-code decks and the StrongARM parameter deck now
  start from the operating point with the supply on, as the chain deck already
  did, and skip only the periods that settle. The edges bench's main run is
  183 ns instead of 306 ns at its 10 ps step, and a corner takes about 200 s
  instead of 440 s. Its figures at the four corners equal the old ones within
  0.01 ps (`signoff sim signoff/scaduty.toml edges`).
- The offset triangle runs 200 ns each way instead of 1.6 us, about 18 s a
  seed instead of 100 s. On seeds 1, 7 and 15 (ngspice by hand on those
  seeds' decks) the offset moved by -0.008 to -0.015 mV, the same on each
  seed, so the sigma is unchanged. The sign-off run after the change gave
  1.007 mV.
- The held-code run of the model bench settles for 14 periods from the
  operating point instead of 31 from power-up, 147 s instead of 330 s at tt,
  and its duties moved by at most 0.03% (`signoff sim signoff/scaduty.toml
  model --corner tt`).
- The StrongARM deck starts its strobes after four periods with the precharge
  off. Its offset on all 20 seeds of model_cal equals the old one within
  0.2 uV (ngspice by hand on those seeds' decks). A strobe every three periods instead of four was tried and moved the
  offset by up to 0.5 mV, so the interval stays.
- model_drift leaves the StrongARM deck out of its two held-temperature
  parameter sets, since the latch decides nothing while the code is held. Its
  figures at tt are unchanged (`signoff sim signoff/scaduty.toml model_drift
  --corner tt`).
- The three decks of a parameter set now run one after another. Side by side,
  each model bench ran three simulations on one of signoff's jobs, and with
  the configurations side by side the pwm runs could have come near their
  30 minutes (fourth round of the design review).
- The supply-step bench takes its code from the model's calibration at the
  corner and runs its steps on transistors with the code held (fourth round of
  the design review, doc/design_review.rst). It takes about 4 minutes a corner
  instead of 13 to 15. At tt its shift is 0.661% against 0.650% the old way
  (`signoff sim signoff/scaduty.toml supply_step --corner tt`).
- The two configurations run side by side, each with half as many jobs again
  as there are cores, so that each of the three planted faults of that time
  started its four corners together.
- The command benches' simulations run at nice 10. In the first whole check
  with the cuts above (32.7 minutes), the pwm runs shared the cores with up to
  16 other simulations, took 23 to 27 minutes and ended the rows three minutes
  after everything else, and the planted faults' edges runs took 5 minutes
  beside the model_drift reruns. With nice 10 the check took 30.1 minutes: the
  pwm runs took 19 to 21 minutes, the rows ended after 24.6 and the faults 5.
- The core's configuration runs at nice 5. Its four edges runs shared the
  first ten minutes with the pwm and edges runs of the product's.

With all of these, `.ci/run` on a clean clone with an empty HOME took 29.9
minutes on this machine (2026-12-20), 24.6 of them in the product's rows and
5 in its planted faults, with the figures of every row equal to those of the
first run after the cuts. The pwm runs took 16 to 19 minutes, and the
supply_step, model_track and model_drift runs, which signoff starts last, ended
the rows. A later run, after one line of tools/supply_step_bench.py and some
documents had changed, took 30.4 minutes with the same figures. The check thus
sits at 30 minutes on this machine. The last check before the cuts took 59
minutes here and 51 minutes in the project's CI. The project's CI then ran the
whole of `.ci/run` for commit e090026, which has the benches of the 30.4-minute
run, in 1750 s (29.2 minutes), and ci_time left the pending list.

A step of 200 ps instead of 100 ps on the pwm bench at tt saved 11% and moved
the duty at 50% by 0.5%. A 20 ps step instead of 10 ps on the edges bench at tt
moved the edge time by 1.6 ps. Both were run by hand with ngspice, and neither
was kept.

## With the second output stage

A fourth planted fault came with the second output stage. signoff shares its
jobs among the faults, so with twelve jobs each fault gets three, and the
fourth corner of the cross-coupled fault's edges runs waits for one of the
first three. The check of commit e62719d took about 1960 s on an otherwise idle
machine, 1438 s in the product's rows and 472 s in its faults.

With sixteen jobs (commit b0c5f2c, 2026-12-21) the faults took 292 s, but the
rows before them shared the eight cores with 21 simulations. A model_cal
seed's chain deck took 428 s against 41 s alone, five model_cal seeds passed
their 10 minutes and the model run at ff_cold its 20, and the whole took
1873 s. The check went back to twelve jobs.

The parameter deck's trip point now comes from one 20 uV sweep from 50 mV
below env instead of a 0.1 mV sweep and a 2 uV sweep
(doc/notes/comparator-hold.md). At tt the 15 mV version of that sweep took
15.8 s of CPU instead of 9.2 s beside eight other runs. The 50 mV sweep has
twice as many points, and its time in a check was not measured.

The check of commit c2a6f2f ran while four to ten pwm runs of the longer runs
shared the machine for its first 20 minutes. It took 2897 s, and the model
runs at all four corners and five model_cal seeds passed their limits. The
command benches' simulations then ran at nice 10, so other simulations at
normal priority starved them first. The check must run on an otherwise idle
machine.


## Failure: model runs near their limits, and a failed check in CI

The project's CI failed on commit 3f600ea (exit 2 after 2853 s): the product's
spec failed on a row other than the pending one, and the part of its output
that CI printed does not name the row. The circuits and benches were those of
be3ee62, whose check here had passed in 2608 s. In that check the four model
runs took 990 to 1082 s against their 20 minutes, of which 602 to 626 s went
to the parameter decks that take 95 s alone; model_cal seeds 1 to 4 took 440
to 473 s against 10 minutes for 120 s of simulator time. Twelve jobs of the
product's configuration and the core's four edges runs shared eight cores, and
the command benches' simulations, at nice 10, were starved first. The CI run
took 2853 s against 2608 s here, and a run a tenth slower than here would
take a model run past its limit.

## Fix: each parameter deck once, a shorter trip sweep, and jobs as cores

- model, model_drift, model_track and supply_step each took the parameters at
  a corner from the same three decks on the same cells. tools/model_params.py
  now keeps each deck's run under build/param_runs by a digest of what
  ngspice reads (the deck with the project's included files read in, comment
  lines left out), and a bench whose deck has that digest copies the kept
  files instead of simulating; a lock per digest makes a second bench wait for
  a run in progress. At tt, `signoff sim signoff/scaduty.toml model --corner
  tt` (core extracted) gave every parameter and figure of the check of
  be3ee62 to the printed digit, and model_track started beside it took its
  three decks from those runs (-28.21 dB on the model, as before).
- The trip sweep of benches/param_dc.sp steps 1 mV from 0.15 V to 0.19 V and
  past 0.21 V, and 20 uV between, on the old grid: 1046 points instead of
  3251. The dc deck took 16 s of CPU at tt instead of 36 s, and the trip
  equals the old one within 1e-14 V at tt, on the faulted tt -40 C deck and on
  model_cal seed 7 (ngspice by hand on those decks, core extracted).
- The product's configuration takes as many jobs as there are cores, the
  core's half as many, and no simulation runs at a lowered priority.

`.ci/run` on a clean clone of 7ca4411 with an empty HOME, CI=true, on an
otherwise idle machine (2026-12-21): exit 0 after 2122 s (35.4 minutes),
13294 s of user CPU. The product's rows took 1462 s and its faults 605 s; the
core's configuration ran beside them and ended first. Every figure of both
configurations equals that of the check of be3ee62 (values.csv compared row
by row). The model runs took 275 to 332 s and the model_cal seeds 88 to 111 s;
model_track took its parameters from the kept runs in under a second.

What still sets the time: the four pwm runs take about 1000 s of CPU each
and ended about 1150 s into the rows, and signoff starts supply_step,
model_drift, the rest of the model_cal seeds and the pulse seeds behind them,
which took the rows to 1462 s. In the faults, signoff gives each of the four
faults two of the eight jobs, so the cross-coupled fault's edges runs at four
corners go in two rounds, about 600 s in all. Alone at tt the edges deck
takes 318 s, 53 s of it in its trial run and the rest in its main run (183 ns
at its 10 ps step).
KLU in place of ngspice's sparse solver was tried on the pwm and edges decks
at tt and saved 1 to 3% (ngspice by hand on the decks of the check of
be3ee62), so it was not kept. ci_time stays on the pending list.

## Failure: seeds that ended early beside other runs

In the longer runs of 2026-12-21, two ff_cold seeds of `make seeds` ended
after about 20 minutes without a waveform while up to ten other pwm runs
shared the machine. sweeps/seeds.toml gives each pwm run 20 minutes, and a
run at ff_cold takes about 16.5 minutes even with only five runs on the eight
cores. The fix is in how the sweep is run, not in the sweep: all ten ff_cold
seeds ended when run alone with five jobs (doc/longer_runs.md). A longer
sweep should run with no more jobs than leave each pwm run a core.
