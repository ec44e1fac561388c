# Model runs: temperature drift and envelope tracking

The command benches `model_drift` (tools/model_drift.py) and `model_track`
(tools/model_track.py) run model/scaduty_model.sv with rtl/scaduty_cal.sv in
Icarus through tb/scaduty_model_run_tb.sv. The model's parameters come from
tools/model_params.py, which simulates the blocks at the corner through
$SIGNOFF_HEADER and $SIGNOFF_NETLIST, with the core extracted unless
`--schematic` is given. The testbench clock is 7.142 ns. The envelope is held
for one period at a time and changes 1 ps after each rising edge, inside the
ramp's reset, and the model's duty of each period is written beside the
envelope of that period.

## Drift

The model calibrates at 0.26 V with the parameters at the corner. The code is
then held on the model with the parameters taken again at -40 C and at 105 C
(same process, supply and passives), and the envelope steps through 0.13, 0.16,
0.20, 0.24, 0.26 and 0.27 V for 12 periods each. The mean of the last 10
periods of each level is held against (Venv - 0.1 V) / 0.2 V. drift_error_pct is
the worst error over both temperatures. A corner at -40 C reuses its own
parameter set for the cold run.

Runs of `signoff sim signoff/scaduty.toml model_drift --corner C --out
build/helper_logic/drift_C`, core extracted:

| corner | code | worst at -40 C | worst at 105 C | drift_error_pct |
| --- | --- | --- | --- | --- |
| tt | 27 | 1.13% (15%) | 1.52% (85%) | 1.52% |
| ss_hot | 49 | 2.05% (15%) | 1.24% (15%) | 2.05% |
| ss_cold | 46 | 1.79% (15%) | 1.80% (80%) | 1.80% |
| ff_cold | 8 | 0.95% | 0.68% | 0.95% |

`make drift` (doc/longer_runs.md) ran the same case on transistors with the
core's schematic at the ss process and 1.08 V. Held at the other end, the two
agree within 0.5% of duty at every level:

| case | source | 15% | 30% | 50% | 70% | 80% | 85% | worst |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| code 49 at -40 C | transistors | 12.69 | 28.03 | 48.50 | 68.79 | 78.81 | 83.87 | 2.31% |
| code 49 at -40 C | model | 12.95 | 28.13 | 48.38 | 68.63 | 78.75 | 83.82 | 2.05% |
| code 46 at 105 C | transistors | 13.66 | 29.50 | 50.57 | 71.64 | 82.25 | 86.28 | 2.25% |
| code 46 at 105 C | model | 14.02 | 29.66 | 50.52 | 71.37 | 81.80 | 86.75 | 1.80% |

## Tracking

After calibration the envelope is five tones (1.1, 2.7, 4.3, 6.9 and 10 MHz,
fixed phases) sampled once a period for 300 periods (2.14 us) and scaled to span
0.13 to 0.27 V. track_error_db, which the stretch row judges, is the error
power of the per-period duty against the ideal duty, over the power of the
ideal duty about its mean. track_error_full_db divides by the whole power of
the ideal duty instead, mean included.

| corner | code | track_error_full_db | track_error_db | worst period |
| --- | --- | --- | --- | --- |
| tt | 27 | -41.9 dB | -30.2 dB | 1.11% |
| ss_hot | 49 | -39.0 dB | -27.3 dB | 1.24% |
| ss_cold | 46 | -36.5 dB | -24.8 dB | 1.79% |
| ff_cold | 8 | -43.4 dB | -31.8 dB | 0.95% |

Runs of `signoff sim signoff/scaduty.toml model_track --corner C --out
build/helper_logic/track_C`, core extracted.

Note that the choice of signal power decides the stretch row. Against the full
power the row (-35 dB) would be met at every corner, but the mean needs no
tracking, so the row is held against the swing. There it is missed at every
corner by 3 to 10 dB, and the error is the static one after
calibration, b (1 - D/0.8), largest at 15%.

The figure does not show dynamics. The model takes env once a period at the end
of rst, and its duty of a period depends on that period alone, so the multitone
measures the static transfer over the envelope's spread of levels. The circuit's
comparator sees a continuous envelope, which moves by up to 2.7 mV/ns (about
10% of the ramp's slope) in this multitone, and this bench says nothing about
that.

## Run time

| bench | corner | parameter sets | wall | CPU |
| --- | --- | --- | --- | --- |
| model_drift | tt | 3 | 2 min 41 s | 3 min 52 s |
| model_drift | ss_hot, ss_cold | 2 | about 1 min 45 s | not measured |
| model_track | tt | 1 | 52 s | 1 min 16 s |
