# Core: wire loads from the first estimate

## Failure

The first estimate of the drawn core's wiring was 14 fF on a1r and a1e, 5 fF
on each later stage node, 4 fF on stop and 3 fF on mid. With those loads on
design 5, t_fall grew by 33 to 45 ps at every corner (811 ps at ss_hot), and
t_rise, which does not pass the loaded stages, hardly moved. The edges bench
then read a skew of 114 ps at ff_cold against the 100 ps limit (`signoff sim
signoff/scaduty.toml edges`, schematic, 2026-12-20). Re-centring the blank
delay (xmb1s from 2.6 to 2.3 um) brought the skew to 91 ps at ff_cold and
83 ps at ss_cold. No single delay did better than 87 ps, because the starved
delay is longest at ss_cold, where the comparator's lag is shortest.

## Cause

The first extraction of the drawn core (doc/notes/layout-wire-loads.md) shows
that the kit's MOS model already carries an allowance for layout when
pre_layout is left at 1. The schematic without wire loads predicts the
extracted crossing delay within 8 ps at every corner, and the extracted core
is 741 ps at ss_hot. The estimated loads therefore count the wiring twice and
overstate t_fall by about 70 ps at ss_hot. The blank delay set for them would
make the extracted t_rise about 20 ps later, which takes the extracted skew at
ss_cold from 71 ps to about 90 ps.

## Fix

The schematic keeps the smaller wire loads and the 2.6 um starve device of
the committed design until the loads are set from the extraction with
pre_layout=0 on the core's devices, or dropped. The comparator designs of
doc/notes/comparator-delay.md were all compared with the estimated loads, so
their ranking holds, but their absolute delays are about 70 ps pessimistic at
ss_hot.

Note that a later t_rise also moves the constant duty term the wrong way. With
a start step of 5.5 to 8 mV the term needs t_fall - t_rise of 200 to 320 ps to
vanish, which the skew row does not allow.
