# Comparator: the output stage of the second revision

## Failure

None of the output stages tried for the second revision brings the crossing
delay near 550 ps at ss_hot. The best that also holds the systematic offset
within 1 mV comes to about 730 ps raw on the schematic, against 811 ps
offset-free and 730 ps raw for design 5, which trips 2.25 mV early.

The trials ran on a private testbench of 2026-12-21, which is not in the
repository. It holds the real bias, pulse and ramp blocks with the trim code
fixed per corner (30, 54, 52 and 6 at tt, ss_hot, ss_cold and ff_cold), env at
0.20 V through 100 ohm, and the core on its schematic without wire loads. The
fourth period is read. The static offset comes from a DC sweep of the ramp pin,
and offset-free times are counted from the ramp crossing env plus that offset.
"raw" is the crossing delay as the edges testbench counts it. Figures are
ss_hot / ss_cold, supply current at tt on the same testbench.

### First trials, on design 5's output pair and mirror

| trial | static offset | pwm, offset-free | raw | start step |
| --- | --- | --- | --- | --- |
| design 5 | -2.25 / -1.30 mV | 811 / 725 ps | 730 / 677 ps | 4.07 / 3.96 mV |
| half-area input pair (48/0.2 um), otherwise design 5 | -2.80 / -1.65 mV | 791 / 707 ps | 697 / 652 ps | 1.55 / 0.91 mV |
| ideal decision on the third stage, real driver | 0 | 407 / 413 ps | 407 / 413 ps | 0.96 / 0.51 mV |

| trial | pwm, offset-free, ss_hot | why it did not help |
| --- | --- | --- |
| cross-coupled nMOS from stage4 onto the mirror node, armed while pwm is high | 807 ps | stage4 still charges only from the output pair's current, about 2 V/ns |
| pMOS pull-up on stage4 biased by a diode copy, stop coupled in through 10 to 30 fF | 815 to 927 ps | stop moves only once stage4 is past the NOR threshold, and the pMOS gives under 100 uA at 0.64 V of gate drive |
| small sense inverter on stage4 driving a pMOS pull-up | 828 to 850 ps | the inverter switches together with the NOR |
| NOR and driver as five small stages | 933 ps | about 85 ps a stage at ss_hot |
| output-stage tail raised from 300 to 420 uA | 767 ps | 24 ps for 120 uA |
| common-gate pMOS under the output pair | 876 ps | the third stage crosses 25 ps earlier, stage4 is slower |

### Designs of the new stage

Each row below changes the output stage (the pair on the third stage onward),
with the input pair at 64/0.2 um unless noted.

| design | what changed | static offset | raw | start step | supply current, tt |
| --- | --- | --- | --- | --- | --- |
| A | output pair into nMOS diodes with a cross-coupled share of 0.75, mirrors of both sides push and pull stage4 (48/0.2 um pair) | +0.60 / +0.45 mV | 757 / 695 ps | 0.72 / 0.24 mV | 1.838 mA |
| A2 | A with the pull-up branch cut by stop through a series device, and a matched device on the pull-down side | +7.2 / +4.9 mV | 797 / 729 ps | 0.72 / 0.22 mV | not run |
| B | A with 4 to 8 fF from stage4 to out4e, from stop to out4r, or both | +0.60 / +0.45 mV | 748 to 757 / 698 to 717 ps | 0.70 / 0.20 mV | not run |
| C | design 5 with a Schmitt NOR (two series nMOS and a feedback nMOS to vdd) | -1.45 to +0.05 / -0.80 to -0.30 mV | 878 to 934 / 785 to 814 ps | 1.58 / 0.96 mV | not run |
| D | stage4 falling at the crossing into a NAND that is the driver's first stage | +1.6 to +2.6 / +1.4 to +1.8 mV | 862 to 886 / 755 to 789 ps | -0.4 / -1.0 mV | not run |
| E | A fed from the second stage, without the third | +1.3 to +4.1 / +1.1 to +2.7 mV | 792 to 896 / 705 to 772 ps | 0.5 / -0.2 mV | not run |
| F | A with the output tail switched off once stop falls (hold = NOR of stop and blank) | +0.70 / +0.45 mV | 746 / 690 ps | 0.79 / 0.41 mV | 1.556 mA |
| F2 | F with the hold armed by a latch after stop rises, cleared by blank through the latch | +0.70 / +0.45 mV | 747 / 690 ps | 2.51 / 2.07 mV | 1.535 mA |
| F3 | F2 with blank also clearing hold directly | +0.70 / +0.45 mV | 748 / 691 ps | 0.76 / 0.37 mV | 1.572 mA |
| final | F3 with a trickle tail of a few uA, out4e emptied while held, mirrors at twice the diode, NOR nMOS 10 um, blanking delay on 15 units | +0.35 / +0.35 mV | 748 / 698 ps | 0.76 / 0.40 mV | 1.546 mA |

Stage times of the final row, offset-free, after the ramp crosses env plus the
static offset (same testbench, schematic):

| node | ss_hot | ss_cold |
| --- | --- | --- |
| first stage differential zero | 118 ps | 115 ps |
| second stage | 194 ps | 187 ps |
| third stage (last linear zero) | 274 ps | 276 ps |
| out4e - out4r zero | 347 ps | 353 ps |
| stage4 at mid-rail | 522 ps | 490 ps |
| stop at mid-rail | 612 ps | 573 ps |
| pwm at mid-rail | 736 ps | 687 ps |
| raw, from the crossing itself | 748 ps | 698 ps |

Against the revision's budget at ss_hot, the preamplifier meets its 300 ps, the
output stage takes 248 ps to stage4 at mid-rail against 80 ps, the NOR 90 ps
against 60 ps and the driver 124 ps against 110 ps.

The cross-coupled share raises the gain at out4r/out4e without hysteresis, and
stage4 then balances where the output pair does, not at the NOR's threshold.
That is what removes design 5's early trip. It does not raise the gain-bandwidth
of the stage, so stage4 still crosses the NOR's threshold about 230 ps after the
third stage's zero at ss_hot. Capacitive feedback (B) cannot help for the same
reason, and a regenerative NOR (C) adds a series device to the timed edge.

Switching the output tail off after the trip (F) pays for the push-pull
mirrors, which would otherwise draw up to 600 uA while the ramp is above env.

## Cause

- The three resistor-loaded stages cross their last zero about 270 ps after
  the crossing at ss_hot, and their gain of about 12 gives the output pair only
  0.33 V/ns to work with.
- A stage that turns that into a rail-to-rail edge within the power limit needs
  either more current or regeneration with a hold. A latch armed ahead of the
  crossing holds by its hysteresis, which a cross-coupled share of 1.5 already
  makes a late trip of 100 to 150 ps.
- F2 failed on the start step because the latch cleared hold about 150 ps after
  blank rose. The output stage then fell while rst was ending, and its kick
  landed on the released ramp.

## Fix

The final row is in spice/core.spice. The crossing delay stays on the pending
list with its best figure. blank clears hold directly, so the output stage
settles while rst still holds the ramp.
