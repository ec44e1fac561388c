# Comparator: first trials of a regenerative output stage

## Failure

The first trials toward the second revision's regenerative output stage did
not make design 5 faster. None came under 790 ps offset-free at ss_hot,
against 811 ps for design 5 on the same testbench and a 550 ps target.

The runs used a private testbench of 2026-12-21, which is not in the
repository. It holds the real bias, pulse and ramp blocks with the trim code
fixed per corner (30, 54, 52 and 6 at tt, ss_hot, ss_cold and ff_cold), env at
0.20 V through 100 ohm, and the core on its schematic without wire loads. The
fourth period is read. The static offset comes from a DC sweep of the ramp pin,
and offset-free times are counted from the ramp crossing env plus that offset.
Figures are ss_hot / ss_cold.

| trial | static offset | pwm, offset-free | raw | start step |
| --- | --- | --- | --- | --- |
| design 5 | -2.25 / -1.30 mV | 811 / 725 ps | 730 / 677 ps | 4.07 / 3.96 mV |
| half-area input pair (48/0.2 um), otherwise design 5 | -2.80 / -1.65 mV | 791 / 707 ps | 697 / 652 ps | 1.55 / 0.91 mV |
| ideal decision on the third stage, real driver | 0 | 407 / 413 ps | 407 / 413 ps | 0.96 / 0.51 mV |

The ideal decision is a behavioural source in place of the output pair, mirror
and NOR. It is the floor for this preamplifier and driver, and it leaves about
140 ps of the 550 ps target for a real output stage and its load on the third
stage.

Regenerative elements tried on design 5 or on the half-area pair:

| trial | pwm, offset-free, ss_hot | why it did not help |
| --- | --- | --- |
| cross-coupled nMOS from stage4 onto the mirror node, armed while pwm is high | 807 ps | stage4 still charges only from the output pair's current, about 2 V/ns |
| pMOS pull-up on stage4 biased by a diode copy, stop coupled in through 10 to 30 fF | 815 to 927 ps | stop moves only once stage4 is past the NOR threshold, and the pMOS gives under 100 uA at 0.64 V of gate drive at ss_hot |
| small sense inverter on stage4 driving a pMOS pull-up | 828 to 850 ps | the inverter switches together with the NOR |
| nMOS on stage4 at the mirror's current density, with an armed current-source load, in place of the NOR | 856 ps (raw) | offset within -0.3 to +0.2 mV, but stop (about 60 fF) falls slowly |
| NOR and driver as five small stages | 933 ps | about 85 ps a stage at ss_hot |
| output-stage tail raised from 300 to 420 uA | 767 ps | 24 ps for 120 uA |
| common-gate pMOS under the output pair | 876 ps | the third stage crosses 25 ps earlier, stage4 is slower |

## Cause

- At the output pair's balance stage4 sits at the mirror voltage (0.653,
  0.703, 0.658 and 0.657 V at ss_hot, ss_cold, tt and ff_cold), while the NOR
  switches at 0.50, 0.51, 0.56 and 0.61 V. The output stage's DC gain is only
  about 5, so the trip comes with the third stage 20 to 30 mV off balance.
  That is design 5's systematic offset.
- After the balance, stage4 lags as a single pole of 100 to 150 ps at ss_hot
  (about 3.3 kohm on 30 to 45 fF, by hand), and then it crosses the NOR
  threshold at about 1.5 V/ns, which costs the NOR and driver about 150 ps over
  a sharp edge.
- Feedback from stop closes through a 60 fF node, and the pMOS that it drives is
  weak at ss_hot. By hand, the loop's time constant is then near 80 ps, so it
  acts too late.
- The first-stage pair's drains carry the kickback. At half the area the start
  step drops below 1.6 mV at both slow corners.

## Fix

Not found yet. The regeneration has to act on lightly loaded nodes and add
current at stage4 well beyond the output pair's own, and stop cannot be inside
the loop. The half-area pair is the first candidate for the quieter input. Its
offset on seeds has not been run. Design 5 stays in spice/.
