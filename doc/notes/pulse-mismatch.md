# Pulse: starved delays on mismatch seeds

## Failure

The pulse block set the rst width and the blanking delay with current-starved
stages fed from a 0.5/0.2 um nMOS diode at 5 uA, and starved by 1.8/0.2 and
2.6/0.2 um devices. All three sat in weak inversion with 0.1 to 0.5 um² of
gate. On the pulse testbench (benches/pulse.sp: bias, pulse, ramp at
mid-scale and the extracted core, clk through 50 ohm) at ss_cold on ten
mismatch seeds (`signoff sim signoff/scaduty.toml pulse --corner ss_cold
--samples 10` with the earlier pulse block in a scratch copy, 2026-12-21):

| figure | no mismatch | ten seeds | sigma |
| --- | --- | --- | --- |
| end of rst after the clock edge | 772 ps | 729 to 924 ps | 55 ps |
| end of blank after the clock edge | 1125 ps | 1016 to 1465 ps | 129 ps |
| pwm rise after the clock edge | 1518 ps | 1415 to 1858 ps | 128 ps |
| end of rst to pwm rise (t_rise) | 746 ps | 686 to 934 ps | 75 ps |

The latest seeds move pwm's rise so far that the next blank cuts the 85%
pulse, and t_rise moves far enough from the comparator's 692 ps crossing delay
to break the skew row.

## Cause

We shifted the threshold of one device at a time by 5 mV in a private copy of
the testbench at ss_cold and read the pwm rise. Weighted by each device's
threshold sigma, the diode alone gave about 78 ps, the width's starve device
27 ps, the blanking delay's 16 ps and the half-unit pgate copy 12 ps. At
-40 C a weak-inversion device moves its current by about 4% per mV, so small
gates cannot match there.

The same run showed a floor outside the pulse block. The bias master (8/0.5 um
pMOS, 1.1 mV sigma) moves every pgate copy, and with it every starved delay.
With about 400 ps of starved delay between the clock edge and the end of
blank, it gives 9 to 12 ps by itself, and the bias OTA about 5 ps more.

## Attempts that failed

- Long starve units (L = 2 and 4 um) behind a switch in their source. Each
  turn-on hands the channel charge to the output, which jumps 0.3 to 0.6 V
  above vdd and takes 100 to 150 ps longer to fall. With the switch in the
  drain instead, the output shares its charge with the starve device's
  triode channel and drops half-way at once.
- Units of 0.5/4 um at 5 uA. At ss_hot their overdrive reaches about 0.45 V,
  they leave saturation before the squaring inverter trips, and the rst width
  grew 60 to 80 ps longer at ss_hot than at ss_cold.
- A plain inverter chain for the rst width, free of the bias: 263 ps at
  ff_cold against 579 ps at ss_hot. An rppd and cap_cmim delay in its place
  spread by 1.8 to 1 between ss_cold and ff_cold. Both leave the 0.25 to
  0.45 ns window.

## Fix

- Both delays are starved by units of one geometry, an nMOS of 0.5/2 um at
  about 2.5 uA, where the overdrive stays low enough for ss_hot and the gate
  is twenty times the old starve area. The width stage uses eight units and the
  blanking delay twelve.
- Each starve device sits straight on its output node and fights the
  precharge pMOS while its input is low. No switch is in series, so no
  channel charge moves at the clock edge. The width stage fights for half of
  every period, about 12 uW at tt by estimate (20 uA for half the period).
  The blanking stage fights only during rst.
- The pgate copy (four units, about 20 uA) and the diode (sixteen units a
  device) are stacked pairs. They set the unit density with four times the
  gate area of a single row and no more current.
- The squaring inverters are skewed so that they trip while the starve
  device is still saturated, and the width stage's squaring inverter drives
  the NOR directly (2/0.4 um, strong enough to hold clkd low while pre rises).

The same seeds after the change, on the same testbench (2026-12-21):

| figure | no mismatch | ten seeds | sigma |
| --- | --- | --- | --- |
| end of rst after the clock edge | 778 ps | 751 to 792 ps | 12.6 ps |
| end of blank after the clock edge | 1109 ps | 1069 to 1115 ps | 15.0 ps |
| pwm rise after the clock edge | 1503 ps | 1466 to 1515 ps | 16.5 ps |
| end of rst to pwm rise (t_rise) | 724 ps | 704 to 733 ps | 9.2 ps |

The nominal timing stays close to the old one at every corner. At tt, ss_hot,
ss_cold and ff_cold rst ends 601, 773, 778 and 484 ps after the clock edge
(573, 770, 772 and 448 ps before), and blank ends 908, 1108, 1109 and 765 ps
after it (885, 1110, 1125 and 730 ps before). On the edges testbench with the core extracted the skew
reads 55, 21, 55 and 77 ps, and the ramp's start step falls to 4.1 to 4.8 mV
(it was 4.3 to 7.3 mV), because rst now ends a little later at tt and
ff_cold. Power at tt on the pwm testbench rose from 1.861 to 1.899 mW (the
sign-off runs before and after, 2026-12-20 and 2026-12-21), against the
specification's 2.0 mW.

At ss_cold the 85% pulse meets the next blank once pwm rises about 1.63 ns
after the edge (1504 ps on the edges testbench plus 128 ps from the 85% fall
to the next blank). Three rows of signoff/scaduty.toml hold the pulse
testbench on the ten seeds at ss_cold: the spread of the rise (at most 20 ps sigma), the rise on every
seed (at most 1.6 ns, clear of the 85% cut), and the time from the end of
rst to the rise on every seed (within 100 ps of the comparator's 692 ps
crossing delay, so that the skew row holds).
