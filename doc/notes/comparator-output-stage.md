# Comparator: blank inside the output stage

## Failure

Designs 6 and 9 (doc/notes/comparator-delay.md) drop the blanking NOR. The
output pair's mirror drives stop directly. During blank a pMOS holds stop high
and an nMOS in series with the mirror's output device opens the sink, and
three inverters drive the gate. On the private testbench at ss_hot design 6
lost to design 5 (966 against 887 ps offset-free), and design 9 gained 39 ps
offset-free (848 ps) but lost 26 ps raw, because design 5 trips 2.25 mV early.
On the edges bench design 9 broke the skew row (`signoff sim
signoff/scaduty.toml edges`, schematic with the estimated wiring of
doc/notes/core-wire-loads.md, 2026-12-20):

| corner | tt | ss_hot | ss_cold | ff_cold |
| --- | --- | --- | --- | --- |
| t_fall | 682 ps | 835 ps | 764 ps | 582 ps |
| delay_skew_ps | 57 ps | 185 ps | 192 ps | 43 ps |
| cut_pulses | 0 | 4 | 0 | 0 |

## Cause

- stop has to swing from ground to the first inverter's threshold on the
  output pair's own gain of about 5, so it rises at about 1 V/ns and the
  inverters need 330 to 450 ps behind it.
- The rise path after blank now waits on the analog chain. At 15% duty the
  ramp starts only 20 to 30 mV below env, and stop settles at 0.1 to 0.2 V
  after about 200 ps. At ss_hot, t_rise - t_fall was 185 ps at env 0.13 V and
  50 ps at 0.27 V.
- Skewing the taper for the falling pwm speeds the fall but makes its
  rise-fall difference move by 100 to 180 ps between ff_cold and ss_hot
  (taper alone, 150 ps input edge). The starved blank delay cannot follow
  that, and the balanced taper is about 60 ps slower at ss_hot.

## Fix

Design 5's NOR stays. blank reaches stop through one pMOS, so the rise path
after blank stays digital and does not wait on the comparator.
