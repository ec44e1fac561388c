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
scaduty is not signed off yet.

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
| pulse | spice/pulse.spice | rst of 0.27 to 0.42 ns from each rising clock edge; blank = rst OR rst delayed by a current-starved stage that tracks the bias |
| core | spice/core.spice | comparator (96/0.2 um pMOS pair into rppd loads, two more resistor-loaded pMOS stages, an output pair into an nMOS mirror, and the NOR with blank; 1.28 mA at tt) and driver (two inverters into the 0.5 pF gate) |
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

Every figure below comes from the schematic (no block is drawn yet), with the
kit's junction areas and estimated wire loads. Each names the run that made it.
Runs marked "sim" are `signoff sim signoff/scaduty.toml BENCH --corner
tt,ss_hot,ss_cold,ff_cold` of 2026-12-19 on the design as committed with this
table. The sign-off run is `make check` on a clean clone of the same commit
(2026-12-19, SIGNOFF OPEN). For every row it judges, its figure equals the
worst corner of this table.

| row | limit | tt | ss_hot | ss_cold | ff_cold | run |
| --- | --- | --- | --- | --- | --- | --- |
| duty error, 15 to 85%, after calibration | at most 4% | 1.02% | 1.51% | 1.86% | 0.62% | sim pwm |
| missing or runt pulses | 0 | 0 | 0 | 0 | 0 | sim pwm |
| calibration time | at most 1.6 us | 1.50 us | 1.50 us | 1.50 us | 1.50 us | sim pwm |
| calibration code | 1 to 62 | 29 | 49 | 46 | 10 | sim pwm |
| power at 50% duty | at most 2.0 mW (tt) | 1.87 mW | 1.38 mW | 1.32 mW | 2.48 mW | sim pwm |
| ramp crossing to pwm 50% | at most 600 ps | 639 ps | 763 ps | 709 ps | 551 ps | sim edges (missed) |
| rise and fall delay difference | at most 100 ps | 50 ps | 33 ps | 90 ps | 84 ps | sim edges |
| driver 10-90% edges, 0.5 pF | at most 200 ps | 106 ps | 161 ps | 146 ps | 72 ps | sim edges |
| bias loop phase margin | at least 45 deg | 73 deg | 67 deg | 79 deg | 79 deg | sim bias_loop |
| comparator offset sigma, 20 seeds | at most 2 mV | 1.19 mV | | | | `signoff sim ... offset --corner tt --samples 20` |
| duty shift for a supply step to 1.08 or 1.32 V (stretch) | at most 3% | 0.74% | 0.65% | 1.30% | 1.11% | sign-off run |
| detector residual 31 cycles after a 10% step (no row) | | 0.83% | 2.09% | 2.02% | 0.28% | `make detector` |
| detector ripple (no row) | plan: below 1 mV | 1.18 mV | 0.72 mV | 0.76 mV | 1.97 mV | `make detector` |
| detector StrongARM offset sigma, 20 seeds (no row) | plan: 10 mV budget | 1.79 mV | | | | `signoff sim ... detector_offset --corner tt --samples 20` |

Duty measured per pwm period on the pwm bench, where the level sets last ten
periods each after calibration at 80%:

| envelope | ideal | tt | ss_hot | ss_cold | ff_cold |
| --- | --- | --- | --- | --- | --- |
| 0.13 V | 15% | 14.0% | 13.5% | 13.2% | 14.4% |
| 0.16 V | 30% | 29.2% | 29.0% | 28.8% | 29.5% |
| 0.20 V | 50% | 49.6% | 49.6% | 49.7% | 49.9% |
| 0.24 V | 70% | 69.9% | 70.2% | 70.4% | 70.3% |
| 0.26 V | 80% | 80.1% | 80.6% | 80.6% | 80.5% |
| 0.27 V | 85% | 85.2% | 85.4% | 85.3% | 85.5% |

![Duty error per period after calibration at the four corners](doc/duty_error.png)

The plot is generated by `make plots` (tools/plot_duty.py) from the same pwm
runs, on the schematic.

The delay from the ramp crossing to pwm is the one binding row on transistors
that is missed. The four-stage comparator reaches 0.55 to 0.76 ns against 0.6 ns,
and doc/notes/comparator-delay.md records the designs tried. The ramp's start
step with the comparator connected is 4.9 to 7.5 mV against the plan's 1.5 mV
budget. Neither moves the duty much, because the blanking delay makes the rise
delay track the fall delay and calibration removes most of the start step, so
the duty error stays below 2%. The rows that judge the real-number model, the logic bench
and the logic's flow are not built yet. signoff/pending lists every open item
with its reason.

## Use

Two commands do all the set-up, from a clone with the tools of this machine:

```
make pwm      # main job: whole circuit at tt, calibration and duty table
make check    # tests: builds from source, Python tests, signoff run, pending list
```

`make pwm` compiles the calibration logic for ngspice's d_cosim, runs the pwm
bench at the typical corner and prints the calibration time, code, power and the
mean duty at each level. `make check` is what CI runs. `make detector` runs the
detector bench at every corner (no row uses it), and `make test` the Python
tests alone. `make plots` remakes doc/duty_error.png and needs matplotlib.

## Benches

| bench | circuit | figures |
| --- | --- | --- |
| pwm | whole circuit with the logic in d_cosim; calibration at 80%, then 15, 30, 50, 70 and 85% for ten periods each | duty_error_pct, bad_pulses, cal_time_us, cal_code, power_mw |
| edges | bias, pulse, ramp, comparator and driver into 0.5 pF; code set for 28 mV/ns by a first run at mid-scale; env at 15, 50 and 85% | delay_max_ps, delay_skew_ps, edge_max_ps, start_step_mv, cut_pulses |
| offset | comparator alone, slow triangle in both directions | offset_mv, hysteresis_mv |
| bias_loop | bias with the loop broken for AC, and a complete bias for start-up | phase_margin_deg, unity_gain_mhz, startup_ns |
| supply_step | whole circuit, vdd stepped to 1.08 and 1.32 V after calibration, env at 50% | duty_shift_pct |
| detector | detector behind the driver, duty steps of about 10% | residual_pct, decision_errors, ripple_mv |

Every source has a real impedance and real edges (clk through 50 ohm with 50 ps
edges, env through 100 ohm, vbot through 20 ohm), the supply ramps from 0 V at
the start of every run, and pwm drives 0.5 pF and the detector. The logic's
outputs reach the analog pins through the kit's sg13g2_buf_1 cells.

Duty and edge times are measured by tools/ from the waveforms that the decks
write. A period runs from one rising 50% crossing of pwm to the next, and its
duty is held against (Venv - 0.1 V) / 0.2 V. A period is bad unless pwm goes
high and low exactly once, reaching within 10% of each rail, and lasts one clock
period. tests/ holds the tests of that code.

## Repository

| folder | contents |
| --- | --- |
| spice/ | one subcircuit a block, hand-written |
| rtl/ | calibration logic and its d_cosim wrapper |
| benches/ | ngspice decks |
| tools/ | measurement of duty, delays and edges |
| tests/ | tests of the measurement |
| signoff/ | the locked limits, the configuration and the pending list |
| doc/ | design review and design notes |

CI (.ci/run) installs what it uses and runs `make check` on a clean clone.
