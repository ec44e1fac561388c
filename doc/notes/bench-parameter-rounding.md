# pwm testbench: a parameter on the clock line moves its edges

## Failure

The start-up runs needed a later clock and a longer run, so the clock source's
delay (30n) and the tran stop time (2060n) were first replaced by parameters
with the same defaults. On ss_hot seed 1 of the trim-range run that changed the
duty error from 0.521% to 0.529% and the power from 1.4137 to 1.4139 mW, with
the same code. ngspice itself repeats a run bit for bit (the first deck, run
again by hand in the same folder, gave 0.521% and an identical waveform file).

The two waveform files part at the first clock edge, 30.317 ns, by one unit in
the last digit. A literal 30n is read as 30 times 1e-9 (3.0000000000000004e-08),
while the same value through a parameter comes out as 2.9999999999999997e-08,
whatever way the default is written. The clock breakpoints move by one bit, the
time steps follow them, and the figures move in their third decimal.

## Fix

The source and tran lines keep their literal values. The deck hands the
parameters to its control section with .csparam, which alters the clock source
and runs the longer tran only when a value differs from its default. With the
defaults, ss_hot seeds 1 and 2 now give waveform files identical to those of
the original deck (`signoff sim sweeps/seeds.toml pwm --corner ss_hot
--samples 2`, frozen netlists of commit a3a885b, schematic, 2026-12-20).
