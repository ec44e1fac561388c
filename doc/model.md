# Real-number model

model/scaduty_model.sv models the analog blocks of scaduty (ramp, trim DAC,
comparator, driver and detector) for Icarus (`iverilog -g2012`), so that the
calibration logic rtl/scaduty_cal.sv runs against it unchanged. Every parameter
comes from transistor simulations of the blocks at the corner being judged
(tools/model_params.py), and the model bench holds the model against the whole
circuit on transistors.

## Ports

| port | direction | type | function |
| --- | --- | --- | --- |
| clk | input | logic | clock, each rising edge starts a ramp |
| env | input | real, V | envelope, sampled at the end of rst |
| trim | input | logic [5:0] | trim code, sampled at the end of rst |
| hold | input | logic | detector precharge |
| strobe | input | logic | StrongARM decision on its rising edge |
| high | output | logic | decision, filter output above the divider |
| duty | output | real | duty of the period just ended, updated at each rising clock edge |
| average | output | real, V | second filter section at the last rising clock edge |

## Equations

The ramp starts t_reset after the rising clock edge at vbot + Vped and rises
at the slope of the code,

    S(code) = slope_base + sum over the set bits i of slope_bit[i]

The comparator trips when the ramp reaches Venv - Vos, and pwm rises t_rise
after the end of rst and falls t_fall after the trip. The duty is then

    D = (Venv - Vbot - Vped - Vos) / (S T) + (t_fall - t_rise) / T

where T is the clock period measured from the edges. The next blank ends a
pulse at the latest t_cut after the next rising clock edge, and a pulse is
missing when the ramp starts above Venv - Vos.

The filter sees the pulse with an area of vdd (width + t_area). Its two
sections (R1 C1 from pwm to filt1, R2 C2 from filt1 to filt2) are integrated
exactly over each piece of constant drive:

    d filt1/dt = (pwm - filt1) / (R1 C1) - (filt1 - filt2) / (R2 C1)
    d filt2/dt = (filt1 - filt2) / (R2 C2)

While hold is high, both nodes sit at the divider (divider times vdd). On the
rising edge of strobe the StrongARM sets high when filt2 - divider vdd exceeds
its offset, and high holds until the next strobe. The decision uses the filter
state of the clock edge that started the strobe.

## Parameters

Each parameter is a plusarg (`+slope_base=2.13e7`), read at time 0. A missing
one stops the simulation with `$fatal`. A testbench may overwrite any of them
by hierarchical assignment after time 0 and before the first clock edge.

| name | unit | meaning | block simulation |
| --- | --- | --- | --- |
| vdd | V | supply and pwm high level | chain |
| vbot | V | ramp bottom while the ramp runs | chain |
| slope_base | V/s | slope at code 0 | chain and dc |
| slope_bit0 to slope_bit5 | V/s | slope added by each trim bit | chain and dc |
| ramp_step | V | Vped, ramp start above vbot at the end of rst | chain |
| comparator_offset | V | Vos, env minus ramp at the trip | dc |
| t_reset | s | rising clock edge to the end of rst | chain |
| t_rise | s | end of rst to pwm rising | chain |
| t_fall | s | trip to pwm falling | chain and dc |
| t_cut | s | latest pwm fall after the next rising clock edge | chain |
| t_area | s | pwm pulse area over vdd, less its width at 50% | chain |
| r1_c1 | s | R1 C1 | chain |
| r2_c1 | s | R2 C1 | chain |
| r2_c2 | s | R2 C2, with the latch input | chain |
| divider | 1 | reference over vdd | chain |
| strongarm_offset | V | filt2 - ref2 at which the decision flips | strongarm |

The decks are run by tools/model_params.py through the header and netlist that
signoff gives a command bench, so the core is simulated from its extraction.
All times are at 50% of vdd.

- chain (benches/param_chain.sp): the analog top at one code, with the
  precharge off. A trial at code 63 reads the duty at 80%, and the main run
  takes the code that brings it to 80%, near the one that calibration finds.
  After two periods at 80% the envelope steps through 15, 30, 50, 70 and 85%
  and then above the top of the ramp, two periods each, and the second period
  of each level is measured. The pwm fall after the end of rst is fitted
  against Venv - Vbot over the five levels, leaving out any level whose
  pulse the next blank ends. Its gain gives S at the chain's code, and its
  intercept gives t_fall once Vped and Vos are known. Vped is the start step
  of the edges bench (a line fitted from 0.5 to 3 ns after rst ends). The last
  level gives t_cut. The filter's rates come from a least-squares fit of the
  two equations above, integrated over 1 ns windows of the whole run.
- dc (benches/param_dc.sp): operating points of bias, pulse, ramp, core and
  detector at rest. The ramp output is held at 0.2 V and its current read
  while one source walks the code through 0, 1, 3, 7, 15, 31 and 63, which
  gives the current at code 0 and the weight of each bit. The slopes are the
  chain's S scaled by these currents. The comparator's ramp pin is then swept
  past env at 0.2 V in one sweep from 50 mV below it, in 1 mV steps up to
  10 mV below env, 20 uV steps over the 20 mV around it and 1 mV steps past
  it, and Vos
  is env minus the pin where pwm falls through half the supply
  (the offset bench's figure with its sign turned).
- strongarm (benches/param_strongarm.sp): the detector alone from its
  operating point, with a level in place of pwm that rises 15 mV past 0.8 vdd
  and returns, strobed every four periods. The offset is the mean of the latch
  inputs at the two flips.

On a mismatch seed the chain and dc decks have the blocks first, in the order
of the analog top, so the bias, ramp and core draw the same values in both
(doc/notes/model-parameter-decks.md). The StrongARM deck holds the detector alone and runs on the seed
plus 1000, because with the same seed its devices would take the draws of the
bias and pulse.

A parameter set takes three ngspice runs, one after another under signoff so
that a bench takes one of its jobs. `measure(temp=None,
seed=None)` in tools/model_params.py returns the parameters as a dict and
writes them as plusargs (model.plusargs) in its folder. `temp` replaces the
corner's temperature in the header (its `.temp` line), so the same process,
supply and passives can be taken at another temperature. A given `latch`
stands for the StrongARM offset, and the StrongARM deck is then left out.
model_drift does this for its two held-temperature sets, because the latch
decides nothing while the code is held.

## Benches

| bench | what it runs | figures |
| --- | --- | --- |
| model | parameters at the corner, the model calibrated with the SAR logic, then held_code on transistors at the model's code and the model at the same five levels | model_code, model_cal_time_us, duty_gap_pct and the ten mean duties |
| model_cal | parameters on the mismatch seed of the sample, then the model calibrated | cal_time_us, cal_code, comparator_offset_mv and the model's duty at 80% |
| supply_step | parameters at the corner, the model calibrated, then benches/supply_step.sp on transistors with the model's code held and vdd stepped to 1.08 and 1.32 V | duty_shift_pct, model_code |

Every model bench (model, model_cal, model_drift, model_track) runs
tb/scaduty_model_run_tb.sv through tools/model_run.py. It releases rst_n half
a period after the third clock edge, calibrates at 0.26 V or holds a given
code, prints the code and the time from release to done, and then plays an
envelope of one value a period. The model and model_cal benches hold each of
the six levels for twelve periods and average the last ten.

The results below were taken with an earlier testbench that released rst_n
at 100 ns and averaged eight periods a level. The final runs of these benches
are in the results table of the README.

## Results

Model bench, `signoff sim signoff/scaduty.toml model --corner C --out
build/helper_model/sim_C` (core extracted), and once at ss_hot with
`--schematic`. Mean duties in %, transistors (held_code at the model's code)
over model:

| corner | code | 15% | 30% | 50% | 70% | 85% | duty_gap_pct |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 27 | 13.98 / 13.89 | 29.36 / 29.27 | 49.92 / 49.77 | 70.39 / 70.27 | 86.05 / 85.65 | 0.394 |
| ss_hot | 49 | 13.65 / 13.76 | 29.00 / 29.08 | 49.54 / 49.51 | 70.04 / 69.93 | 85.39 / 85.25 | 0.134 |
| ss_cold | 46 | 13.26 / 13.21 | 28.76 / 28.72 | 49.52 / 49.39 | 70.06 / 70.07 | 85.26 / 85.58 | 0.313 |
| ff_cold | 8 | 14.24 / 14.06 | 29.52 / 29.43 | 49.97 / 49.94 | 70.55 / 70.45 | 85.94 / 85.82 | 0.189 |
| ss_hot, schematic | 49 | 13.37 / 13.49 | 28.84 / 28.87 | 49.44 / 49.37 | 70.05 / 69.88 | 85.33 / 85.26 | 0.175 |

The model's codes equal those of the pwm bench with the core extracted at every
corner, and its calibration takes 1.5012 us. The tt row and the model_cal
samples below were run with the decks as committed. The other rows were run
before the comparator's trip sweep got its fine step (0.1 mV steps then, which
moves Vos by at most 0.05 mV) and, for ss_hot with the core extracted, before
the StrongARM sweep was widened from 10 to 15 mV.

The largest gap is at 85% at tt. A held_code run at code 28 (tt, core
extracted, build/helper_model/dev/m2) gave 85.11% there, so the transistors
move by 0.94% from code 28 to code 27, while the duty equation with the tt
parameters moves by 0.70%. At code 27 the 85% pulse falls 0.13 ns after the
next clock edge, close to the start of the next blank, and the chain deck
measures its delays at code 28.

model_cal, `signoff sim signoff/scaduty.toml model_cal --corner tt --samples
3 -j 1 --out build/helper_model/cal`:

| sample | cal_code | cal_time_us | duty_80_pct | comparator_offset_mv | strongarm_offset_mv |
| --- | --- | --- | --- | --- | --- |
| 1 | 30 | 1.5012 | 80.480 | 0.239 | 0.243 |
| 2 | 24 | 1.5012 | 80.483 | 1.745 | 5.297 |
| 3 | 28 | 1.5012 | 80.381 | 0.991 | -0.246 |

## Run time

On the shared 8-core machine, with other jobs running, before the cuts of
doc/notes/bench-run-time.md (the held-code run now takes about half as long):

| run | wall | CPU |
| --- | --- | --- |
| parameter set (chain, dc, strongarm side by side) | 40 to 53 s | 66 to 84 s |
| chain deck alone | about 50 s | about 50 s |
| model bench at one corner (parameters, model, held_code) | 4 to 5 min | 4 to 5.5 min |
| model_cal, one sample | 39 to 54 s | 66 to 84 s |
