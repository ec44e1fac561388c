# scaduty

scaduty is a self-calibrating envelope-to-PWM modulator on IHP SG13G2 at 1.2 V.
It drives the load-switch gate (0.5 pF) of a pulsed dynamic load modulation
power amplifier at 140 MHz, with a duty that follows an analog envelope of 0.1
to 0.3 V. A sawtooth ramp, reset to a 0.1 V reference on every clock edge, is
compared with the envelope, and a tapered driver carries the comparator's
decision to the gate. At start-up a successive-approximation loop trims the
ramp current until an 80% envelope gives 80% duty. The duty is measured on the
drive itself by averaging it, so the slope, delay and offset of the part are all
inside the loop.

The project needs `signoff`, the sign-off tool installed on these machines. Its
last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on the pending list (signoff/pending).
scaduty is not signed off yet. CI runs `signoff run` on both configurations in
signoff/: scaduty.toml (every row of the specification, with the core drawn
and extracted inside the whole circuit) and core.toml (the drawn core alone,
with DRC, LVS and its crossing-delay row).

The datasheet (doc/datasheet.md) gives the pins, operating conditions,
electrical characteristics, curves and integration notes.

## Block diagram

```
 vbot ──┬──────────────┬─────────────────────────────┐
        │              │                             │
      bias ──pgate──► ramp + trim DAC ──ramp──┐      │
        │   pcasc      ▲        ▲             ▼      │
        └──ngate─┐     │rst     │trim[5:0]  comparator ◄── env
 clk ──► pulse ──┼─────┘        │     blank──► (NOR)
           │     └──────────────┼────────────►  │ stop
           │                    │               ▼
 rst_n ──► cal (SAR) ───────────┘            driver ──► pwm (0.5 pF)
           ▲  │ hold, strobe                    │
           │  └──────────────► detector ◄───────┘
           └──────── high ─────────┘
```

| block | file | contents |
| --- | --- | --- |
| bias | spice/bias.spice | two-stage OTA forcing vbot across an rppd through an nMOS follower, Iu = vbot / R (10 uA at tt); cascoded pMOS and nMOS masters for pgate, pcasc and ngate |
| ramp | spice/ramp.spice | cascoded pMOS source with a 6-bit binary DAC, I = I0 (0.75 + code/128); current steered into vbot during reset; 1 pF cap_cmim from ramp to vbot; 48 um reset switch with a dummy |
| pulse | spice/pulse.spice | rst of 0.32 to 0.42 ns from each rising clock edge; blank = rst OR rst delayed; both delays starved by matched 0.5/2 um units that track the bias |
| core | spice/core.spice, layout/core.py | comparator (64/0.2 um pMOS pair into rppd loads, two more resistor-loaded pMOS stages, an output pair into diode loads with a cross-coupled share of 0.75 and push-pull mirrors onto stage4, a hold that switches the output tail off from the trip until blank, and the NOR with blank) and driver (two inverters into the 0.5 pF gate), drawn and extracted |
| detector | spice/detector.spice | two rppd/cap_cmim sections (R2 = 8 R1), rppd divider at 0.8 vdd, precharge switches, StrongARM latch and NAND SR latch |
| cal | rtl/scaduty_cal.sv | reset synchroniser, 16-cycle warm-up, six 32-cycle SAR bits, done after 211 cycles |
| top | spice/scaduty.spice | the analog blocks wired together; the benches add the logic |

## Ports

| port | direction | level | function |
| --- | --- | --- | --- |
| vdd, vss | supply | 1.08 to 1.32 V | one supply for analog and logic |
| clk | input | CMOS, 140 MHz | ramp reset and logic clock; runs from before rst_n rises until done |
| rst_n | input | CMOS, asynchronous | low holds the calibration in reset; rising starts it |
| env | input | 0.1 to 0.3 V | envelope, held at 0.26 V (80%) while calibration runs |
| vbot | input | 0.1 V | ramp bottom reference; sinks the ramp current (about 30 uA) |
| pwm | output | CMOS into 0.5 pF | load-switch gate |
| done | output | CMOS | calibration finished, trim frozen |
| trim[5:0] | output | CMOS | final code |

The analog top (spice/scaduty.spice) exposes trim, hold, strobe and high,
which the calibration logic drives and reads.

## Results

Every figure below comes from the sign-off run of `.ci/run` on a clean clone
of commit e62719d (2026-12-21), whose comparator has the second output stage
(doc/notes/comparator-regeneration.md), with the core (comparator, blanking and
driver) drawn and extracted. Bias, ramp, pulse and detector are simulated from
their schematics.

| row | limit | tt | ss_hot | ss_cold | ff_cold | bench |
| --- | --- | --- | --- | --- | --- | --- |
| duty error, 15 to 85%, after calibration | at most 4% | 1.09% | 0.29% | 0.48% | 1.17% | pwm |
| missing or runt pulses | 0 | 0 | 0 | 0 | 0 | pwm |
| calibration time | at most 1.6 us | 1.50 us | 1.50 us | 1.50 us | 1.50 us | pwm |
| calibration code | 1 to 62 | 23 | 46 | 43 | 4 | pwm |
| power at 50% duty | at most 2.0 mW (tt) | 1.87 mW | | | | pwm |
| ramp crossing to pwm 50% | at most 600 ps | 600 ps | 769 ps | 719 ps | 489 ps | edges (missed) |
| rise and fall delay difference | at most 100 ps | 65 ps | 51 ps | 11 ps | 68 ps | edges |
| driver 10-90% edges, 0.5 pF | at most 200 ps | 106 ps | 162 ps | 147 ps | 72 ps | edges |
| constant duty term b (project's row) | within 2.5% | 0.31% | 0.12% | -0.30% | -0.37% | edges |
| ramp start step (plan, no row) | 1.5 mV | 1.51 mV | 1.47 mV | 0.92 mV | 1.92 mV | edges |
| bias loop phase margin | at least 45 deg | 73 deg | 67 deg | 79 deg | 79 deg | bias_loop (no core) |
| bias loop phase margin, ff 1.08 V 105 C (project's row) | at least 45 deg | | | | 62 deg | bias_loop (no core) |
| comparator offset sigma, 20 seeds | at most 2 mV | 1.36 mV | | | | offset, `--samples 20` |
| pwm rise after the clock edge, 10 seeds (project's rows) | 20 ps sigma, each at most 1.6 ns | | | 1448 to 1498 ps, 15.9 ps sigma | | pulse |
| rst end to pwm rise, 10 seeds (project's row) | 619 to 819 ps | | | 694 to 716 ps | | pulse |

The detector has no row of its own. `make
detector` (doc/longer_runs.md, schematic, commit 7ca4411) gives no wrong
decision at the four corners and on four seeds, a residual of 0.27 to 2.04% 31
cycles after a 10% step, a ripple of 1.16 mV at tt and 1.95 mV at ff_cold
against the plan's 1 mV,
and a StrongARM offset of 1.79 mV sigma on 20 seeds against the plan's 10 mV.

Duty measured per pwm period on the pwm bench with the core extracted, where
the level sets last ten periods each after calibration at 80%:

| envelope | ideal | tt | ss_hot | ss_cold | ff_cold |
| --- | --- | --- | --- | --- | --- |
| 0.13 V | 15% | 15.3% | 15.0% | 15.0% | 15.3% |
| 0.16 V | 30% | 30.5% | 30.2% | 30.1% | 30.7% |
| 0.20 V | 50% | 50.7% | 50.1% | 50.2% | 50.9% |
| 0.24 V | 70% | 70.6% | 70.2% | 70.5% | 71.0% |
| 0.26 V | 80% | 80.7% | 80.3% | 80.3% | 80.6% |
| 0.27 V | 85% | 85.9% | 85.2% | 85.3% | 85.7% |

![Duty error per period after calibration at the four corners](doc/duty_error.png)

The plot is generated by `make plots` (tools/plot_duty.py) from the pwm bench
at the four corners with the core extracted.

The delay from the ramp crossing to pwm is the one locked row on transistors
that is missed: 0.49 to 0.77 ns on the extracted core against 0.6 ns, met at
tt and ff_cold. The second revision rebuilt the comparator's output stage:
the output pair works into diode loads with a cross-coupled share of 0.75,
push-pull mirrors drive stage4, and a hold switches the output tail off from
the trip until blank. Its systematic offset is within 0.4 mV at every corner,
where design 5 tripped 2.25 mV early at ss_hot, and its start step is 0.9 to
1.9 mV instead of 4.1 to 4.8 mV, so the constant term b is within 0.4%. Ten
designs of the new stage are recorded in doc/notes/comparator-regeneration.md
and none comes under 730 ps at ss_hot on the schematic, so the row stays on the
pending list as out of reach for this chain, with its best figure. The
blanking delay makes the rise delay track the fall delay and calibration
removes most of the constant term, so the duty error is at most 1.17% with the
core extracted.

The pulse block's starved delays set when pwm rises after the clock edge. Their
currents come from matched 0.5/2 um units and a stacked pgate copy, so on ten
mismatch seeds at ss_cold the rise spreads by 15.9 ps sigma on the pulse
bench, against 128 ps with the earlier weak-inversion devices
(doc/notes/pulse-mismatch.md). The blanking delay now runs on 15 units
instead of 12, so that t_rise follows the new comparator's t_fall
(doc/notes/comparator-hold.md). That matching costs about 37 uW at tt, most of
it the width stage's starve current while clk is low and the 20 uA pgate copy.
`make seeds` with the core extracted (doc/longer_runs.md) shows no clipped 85%
level on ten seeds at each of ss_hot and ss_cold and four at ff_cold, and a
duty error of at most 1.08%. At ff_cold two seeds calibrate to codes 1 and 2,
inside the three-code margin at the bottom of the trim range. The smaller
input pair loads the ramp less, and b no longer pulls the codes up
(doc/notes/ramp-slope.md, pending as trim_margin_seeds).
signoff/pending lists every open item with its reason.

## Layout

![The drawn core](doc/core_layout.png)

layout/core.py draws the core with the kit's PCells in a klayout.db script. The
64/0.2 um input pair is a two-dimensional common-centroid array of 16 units of
8 um, 8 a side in four rows, inside a ring of dummies. The rppd loads are
interdigitated with a dummy at each end. The output stage's diodes,
cross-coupled devices and push-pull mirrors sit in one matched row with
dummies, next to the NOR and driver, and the hold latch has its own rings.
Every block sits in guard rings (for pMOS a well ring inside a substrate ring),
and the later stages and the driver are drawn as rows. It is 81.7 by 68 um
(5557 um²). `signoff run signoff/core.toml` of 2026-12-21 gives zero DRC
errors, an LVS match and a capacitance extraction. The extracted core's
crossing delay is 11 ps above the schematic's at ss_hot (769 against 758 ps).
`make layout-plot` remakes the PNG (layout/plot.py).

## Model

model/scaduty_model.sv is a real-number model of the analog blocks that reads
like the duty equation, with its parameters measured on the blocks at the
corner being judged (doc/model.md). The model bench calibrates it with the
logic in Icarus and runs the whole circuit on transistors at the same code and
five inputs, with the core extracted. The table comes from the same sign-off
run as the results above.

| figure | limit | tt | ss_hot | ss_cold | ff_cold |
| --- | --- | --- | --- | --- | --- |
| model code | | 23 | 46 | 43 | 5 |
| model against transistors, worst of five inputs | at most 1% | 0.20% | 0.25% | 0.19% | 0.31% |
| duty error with the code held at -40 and 105 C (model_drift) | at most 4% | 1.56% | 1.31% | 2.13% | 0.69% |
| duty shift for a supply step to 1.08 or 1.32 V (supply_step, stretch) | at most 3% | 0.26% | 0.46% | 0.29% | 0.14% |
| tracking error, 10 MHz multitone (stretch) | at most -35 dB | -28.2 dB | -33.9 dB | -33.7 dB | -40.7 dB |

That run measured every row, and failed only because the DAC fault on bit 4
stopped the parameter deck (benches/param_dc.sp) at tt -40 C instead of
failing model_drift. The deck now finds the trip in one sweep that starts
50 mV below env, where its DAC sweep also starts (doc/notes/comparator-hold.md).
The circuits are unchanged. The
model finds the same codes as the pwm bench on the extracted core, but for
ff_cold (5 against 4). On 20 mismatch seeds at tt (model_cal) the model
calibrates in 1.503 us on every seed to codes 21 to 28. The tracking error is
held against the envelope's swing about its mean and misses the stretch row at
tt, because the constant term left after calibration, b (1 - D / 0.8), is
largest at 15%.
`make drift` on transistors (doc/longer_runs.md) gives 1.99% for the held
code.

## Logic

rtl/scaduty_cal.sv is the calibration logic. Its testbench (tb/, `make -s -C
tb`) runs it in Icarus around the real-number model for every target code from
0 to 63, and four times with a reset in the middle of a search. It checks the
final code, done after exactly 211 cycles, the precharge and the six strobes,
and that the code stays frozen after done. A second testbench counts the clock
cycles with an unknown output from the first edge after reset. Both print 0
(`signoff sim signoff/scaduty.toml logic`, 2026-12-20).

flow/ takes the logic through the PDK's stock OpenROAD flow at 7.143 ns with
the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) libraries and a 5% derate
(`make -s -C flow`, about 2 minutes). It gives 89 cells with 21 flip-flops, no
routing violation, 0.459 ns of setup slack (slow corner) and 0.131 ns of hold
slack (fast corner) on the routed layout with OpenRCX parasitics (`signoff sim
signoff/scaduty.toml flow`, 2026-12-20). OpenRCX has one rule set for this
PDK, so both corners use the nominal extraction. The flow's own `make lvs`
does not run as installed and is not used.

## Longer runs

doc/longer_runs.md records the runs that CI does not make, each a make target:
the trim range and the pulse timing on ten mismatch seeds at ss_hot, ss_cold
and ff_cold with the core extracted (codes 5 to 52, duty error at most 2.20%,
no 85% level clipped, the rise after the clock edge within 16.3 ps sigma), the
block benches at eight crossed corners on the schematic (the core misses the
crossing delay at six and the constant term at one, and every other block
keeps its rows), and, with the earlier pulse block, the temperature drift with
the code held from one end of the range at the other (worst 2.31% against
4%), a late clock and an early reset release (both end at the normal code) and
the detector on corners and seeds.

## Use

Two commands do all the set-up, from a clone with the tools of this machine:

```
make pwm      # main job: whole circuit at tt, calibration and duty table
make check    # tests: builds from source, Python tests, signoff run, pending list
```

Both first create a Python environment in build/venv and install
requirements.txt into it, with every package pinned. Every Python script of the
build, the benches and the tests runs from there, so nothing installed by hand
on a machine stands in for a missing line. To call `signoff sim` by hand, put
build/venv/bin first on PATH.

`make pwm` compiles the calibration logic for ngspice's d_cosim, draws the core,
runs the pwm bench at the typical corner with the core extracted and prints the
calibration time, code, power and the mean duty at each level. `make check` is
what CI runs: it runs `signoff run` on every configuration in signoff/, side by
side with their logs in build/logs/, and prints the pending list. The
product's configuration takes as many jobs as there are cores and the core's
half as many. The model benches run each parameter deck once per check and
keep its run in build/param_runs for the other benches at the same corner. On
a clean clone of this machine (8 cores) with an empty HOME, the whole of
`.ci/run` took 2122 s (35.4 minutes) for commit 7ca4411 on an otherwise idle
machine (2026-12-21), which is over the 30-minute aim (signoff/pending,
ci_time). Other simulations beside it slow every bench and can push the
model benches past their limits
(doc/notes/bench-run-time.md). `make test` runs the Python tests alone.

| target | what it does |
| --- | --- |
| `make layout` | draws the core into build/gds/core.gds |
| `make layout-plot` | remakes doc/core_layout.png |
| `make plots` | remakes the datasheet's plots from the pwm, edges and offset benches |
| `make drift` | calibrates at one end of the temperature range and runs with the code held at the other |
| `make seeds` | pwm bench on ten mismatch seeds at ss_hot, ss_cold and ff_cold, core extracted |
| `make startup` | pwm bench with a late clock and with an early reset release |
| `make crossed` | block benches at eight crossed corners |
| `make detector` | detector bench at every corner and on seeds, and the StrongARM offset |
| `make vbot` | pwm bench at the four corners with vbot through 100 and 200 ohm, core extracted |
| `make datasheet-table` | remakes the datasheet's table from the last `make check` |
| `make -s -C tb` | logic testbench and reset test |
| `make -s -C flow` | the logic through the stock OpenROAD flow |

The longer runs read the block netlists from `SPICE` (default spice/), write
under `RUNS` (default build/runs) and run `JOBS` simulations side by side
(default 3), for example `make drift RUNS=build/final JOBS=2`.

## Benches

| bench | circuit | figures |
| --- | --- | --- |
| pwm | whole circuit with the logic in d_cosim; calibration at 80%, then 15, 30, 50, 70 and 85% for ten periods each | duty_error_pct, bad_pulses, cal_time_us, cal_code, power_mw, rise_after_edge_ps |
| edges | bias, pulse, ramp and core into 0.5 pF; code set for 28 mV/ns by a first run at mid-scale; env at 15, 50 and 85% | delay_max_ps, delay_skew_ps, edge_max_ps, start_step_mv, constant_term_pct, cut_pulses |
| pulse | bias, pulse, ramp at mid-scale and core into 0.5 pF, env at 50%; two periods after one that settles, on ten seeds at ss_cold | rst_start_ps, rst_end_ps, blank_end_ps, rise_ps (all after the clock edge), t_rise_ps, blank_delay_ps |
| offset | core alone, a 40 mV triangle in both directions, 200 ns each way | offset_mv, trip_spread_mv (the two trips apart, mostly the comparator delay) |
| bias_loop | bias with the loop broken for AC, and a complete bias for start-up | phase_margin_deg, unity_gain_mhz, startup_ns |
| supply_step | command: block parameters, the model calibrated in Icarus, then the whole circuit on transistors with that code held, vdd stepped to 1.08 and 1.32 V, env at 50% | duty_shift_pct, model_code |
| held_code | whole circuit with a fixed code on the trim pins (make drift, and the model bench) | duty_error_pct and the mean duty at each level |
| detector | detector behind core, duty steps of about 10%, the 81% step set on the average | residual_pct, decision_errors, ripple_mv |
| detector_offset | StrongARM latch alone, slow ramp on 20 seeds | offset_mv, hysteresis_mv |
| model | command: block parameters (benches/param_*.sp), the model calibrated in Icarus, held_code at the model's code | duty_gap_pct, model_code |
| model_cal | command: block parameters on the sample's mismatch seed, the model calibrated | cal_time_us, cal_code, duty_80_pct, offsets |
| model_drift | command: the model calibrated at the corner, then run with parameters taken at -40 and 105 C | drift_error_pct |
| model_track | command: the model on a 10 MHz multitone envelope | track_error_db |
| logic | command: tb/ in Icarus | failures, reset_unknowns |
| flow | command: flow/ through OpenROAD | route_violations, setup_slack_ns, hold_slack_ns |

Every source has a real impedance and real edges (clk through 50 ohm with 50 ps
edges, env through 100 ohm, vbot through 20 ohm), and pwm drives 0.5 pF and
the detector. The supply ramps from 0 V at the start of the pwm, bias_loop and
detector runs, which show the start-up. The edges, offset, held-code,
supply-step and parameter decks start from the operating point with the supply
on and leave their first periods out. The logic's
outputs reach the analog pins through the kit's sg13g2_buf_1 cells. The envelope
steps inside the ramp's reset.

Duty and edge times are measured by tools/ from the waveforms that the decks
write. A period runs from one rising 50% crossing of pwm to the next, and its
duty is held against (Venv - 0.1 V) / 0.2 V. A period is bad unless pwm goes
high and low exactly once, reaching within 10% of each rail, and lasts one clock
period. The constant term b is the edges bench's t_fall minus t_rise, with the
start step, as a share of the period. tests/ holds the tests of that code.

## Planted faults

Each is a patch in tests/faults/ that signoff applies to a copy, and whose first
lines say that it is a deliberate test bug.

| fault | slip | caught by |
| --- | --- | --- |
| blank_delay_wide | the blanking delay's starve device drawn 60 um instead of 6 um | rst end to pwm rise on ten seeds at ss_cold, pulse bench (scaduty.toml) |
| pair_unit_swapped | one unit of the input pair's array moved from the ramp side to the env side (88 against 104 um) | LVS (core.toml) |
| dac_bit4_double | bit 4 of the trim DAC drawn with the eight units of bit 5 | model_drift row, through the DAC weights that the model measures (scaduty.toml) |
| sar_wrong_decision | the search keeps a bit on a low average instead of a high one | logic_bench row (scaduty.toml) |

## Repository

| folder | contents |
| --- | --- |
| spice/ | one subcircuit a block, hand-written |
| rtl/ | calibration logic and its d_cosim wrapper |
| layout/ | the klayout.db script that draws the core, and its plot |
| model/ | the real-number SystemVerilog model of the analog blocks |
| tb/ | the logic's self-checking testbench around the model, and its reset test |
| flow/ | the calibration logic through the PDK's stock OpenROAD flow |
| benches/ | ngspice decks |
| tools/ | measurement of duty, delays and edges, the model's parameter and comparison runs, and the tables and plots |
| tests/ | tests of the measurement, and the planted faults in tests/faults/ |
| signoff/ | the locked limits, the configurations and the pending list |
| sweeps/ | configurations of the longer runs, which CI never reads |
| doc/ | design review, longer runs, design notes and plots |

CI (.ci/run) installs what it uses and runs `make check` on a clean clone.
