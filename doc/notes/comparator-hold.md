# Comparator: hold after the trip

## Design

Once stop falls, the signal hold switches the output stage's 300 uA tail off
until the next blank. The push-pull mirrors onto stage4 would otherwise draw up
to 600 uA for as long as the ramp stays above env. A latch (armed, disarmed)
arms only once stop has risen behind blank, and blank clears hold directly.
While held, out4e is pulled to ground, so the pull-up mirror stops drawing, and
stage4 floats high until blank. A trickle tail of a few uA stays on.

No decision is carried into the next period. In the 15% periods of the edges
testbench stage4 falls through half the supply 105 to 153 ps before blank
falls, and is within 23 mV of ground when it does, at all four corners. stop
then rises 70 to 165 ps after blank falls, which is the NOR's own delay. These
figures come from a copy of benches/edges.sp that also saves stage4 and stop,
run with `signoff sim signoff/scaduty.toml edges --schematic` on commit
c2a6f2f's circuits, 2026-12-21. The copy was not committed.

| corner | stage4 at the fall of blank | stage4 at half the supply, before blank falls | stop rise after blank falls |
| --- | --- | --- | --- |
| tt | 4.6 mV | 146 ps | 105 ps |
| ss_hot | 22.5 mV | 105 ps | 165 ps |
| ss_cold | 5.8 mV | 140 ps | 159 ps |
| ff_cold | 2.5 mV | 153 ps | 70 ps |

## Failures and fixes

| failure | cause | fix |
| --- | --- | --- |
| With hold = NOR(stop, blank), the tail went off at every blank's fall for 100 to 200 ps, until stop had risen | stop is still low when blank falls, so hold was armed by blank's fall alone | the latch arms hold only after stop has risen |
| With the latch alone, the start step rose from 0.76 to 2.51 mV at tt and from 0.37 to 2.07 mV at ss_cold (private testbench, env 0.20 V) | the latch cleared hold about 150 ps after blank rose, so stage4 fell while rst was ending and the output stage's kick reached the released ramp | blank is a third input of the hold NOR, so the tail is on again as soon as blank rises |
| The offset testbench found no trip in either direction, and the DC trip point of the model's parameter deck was not found | with blank tied low the held state (stage4 high, tail off) was a second operating point, which the operating point and the first trip both kept | the trickle tail makes the operating point unique with the ramp below env. The offset testbench pulses blank at its start and at the turn, and the detector testbench pulses blank for 0.3 ns as each period starts, as the pulse block does |
| In the sign-off run of dda72b9 the model's parameter deck found no operating point at tt, so every model row at tt failed | the deck held the comparator's pin exactly at env while it swept the DAC, where the output stage sits at its balance with the hold's feedback around it | the pin sits 50 mV below env for the DAC sweep (benches/param_dc.sp); 10 mV was not enough with the DAC fault of bit 4 applied, which the final check showed at tt. The trip-point sweep still starts 15 mV below env |
| With the pin 50 mV below env, the DAC fault of bit 4 still stopped the model's drift bench at tt: the trip sweep's operating point ran past the bench's 15 minutes in the run of 26a46fd | two fresh operating points were fragile at tt -40 C with that fault. The first, 15 mV below env, stalled in the detector's resistor chains, which ngspice reported as singular. The second, where the fine sweep started 0.1 mV below the trip, sat in the hold's bistable region | the detector's held nodes were first given a nodeset at the reference, and one 20 uV sweep from 15 mV below env replaced the coarse and fine sweeps. The fault then failed model_drift at tt (7.65% against 4%), and the unfaulted drift figures moved by at most 0.001% (`signoff sim signoff/scaduty.toml model_drift`, core extracted, all four corners, 2026-12-21) |
| With that nodeset, the trip sweep's operating point 15 mV below env failed on model_cal's mismatch seed 7 at tt, which had converged without it, so the seed passed its 10 minutes in the check of a932b85 | fresh operating points near the trip stay fragile, one way or the other | the nodeset is gone, and the trip sweep starts at 0.15 V, where the DAC sweep's operating point has converged in every run, and runs through the trip in one 20 uV sweep. Both failing decks converge with it (ngspice by hand on the decks of the fault run and of seed 7) |
| The check of be3ee62 took 2608 s, 470 s more in its rows than that of e62719d, and the project's CI failed on 3f600ea (same circuits and benches) after 2853 s with a failed row that the printed part of its output does not name; the model runs here had taken 990 to 1082 s against their 20 minutes | the trip sweep from 0.15 V in 20 uV steps has 3251 points, and the dc deck took 36 s of CPU at tt alone, repeated in every parameter set | the sweep steps 1 mV from 0.15 V to 0.19 V and past 0.21 V and 20 uV between, on the same grid: 1046 points and 16 s at tt. The trip equals the old one within 1e-14 V at tt, on the faulted tt -40 C deck and on model_cal seed 7, and the DAC currents are unchanged (ngspice by hand on those decks, core extracted, 2026-12-21) |
| t_rise grew by about 30 ps, and the skew reached 94 ps at ss_cold on the schematic | the hold's gates load stop | the blanking delay runs on 15 starve units instead of 12 (38 uA), and the hold's gates on stop are drawn at the smallest width |
| Power at tt was 1.919 mW on the pwm testbench (schematic) against the 1.9 mW target | after the trip out4e kept xo4e on while it discharged, about 85 uA on average at tt | out4e is pulled down while held, and the push-pull mirrors are twice the diode instead of three times. Power is 1.882 mW |

The edges, offset and pwm figures above come from `signoff sim
signoff/scaduty.toml` on the schematic, 2026-12-21, and the private testbench
of doc/notes/comparator-regeneration.md.
