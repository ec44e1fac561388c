# Comparator: blanking in the folded candidate

## Failure

- In the folded candidate (doc/notes/comparator-folded.md) blank first held
  sense high through a 2 um pMOS while the output stage's tail kept pulling
  it down. sense sagged to 0.74 V at ss_hot (private testbench of
  doc/notes/comparator-delay.md, schematic, 2026-12-20), and the rise after
  blank came to depend on the comparator's recovery. On the edges bench at
  ss_hot the time from blank's end to pwm rising spread over 51, 105 and
  152 ps across the three envelopes with delta at 330, 221 and -36 ps
  (`signoff sim CONFIG edges --corner ss_hot`, schematic, 2026-12-20, CONFIG
  as in the candidate's note).
- Skewing the inverter (7/2 um) and the driver's first stage (28/5 um) for
  the falling pwm saved about 45 ps of t_fall but stretched the rise after
  blank to 590 to 640 ps. The edges bench at ss_hot then read a crossing
  delay of 682 ps and a skew of 304 ps with the 2.6 um starve device, and no
  positive delta centres that.

## Cause

- The hold pMOS has to out-drive the whole tail current, and sense then sits
  near the inverter's threshold. When delta is short the release starts from
  a state that the ramp's reset has only partly undone.
- The rise after blank passes every stage of the back end in its weak
  direction, so each device that is narrowed to speed the fall slows it.

## Fix

- blank opens the output stage's tail through an 8 um nMOS switch, so the
  2 um pMOS pulls sense to vdd against nothing. With the switch the rise
  after blank stayed within 11 ps over the three envelopes for delta from 330
  down to 52 ps (461 to 471 ps and 481 to 492 ps at ss_hot, same bench).
- The inverter is 5/4 um and the driver's first stage 11/20 um, so that the
  rise after blank (482 ps at ss_hot) plus delta stays reachable. The
  blanking starve device is 6 um, delta is 179 to 207 ps, and t_fall - t_rise
  is +43 to +55 ps at ss_hot and -28 to -42 ps at ss_cold (edges bench, all
  four corners, same date).
