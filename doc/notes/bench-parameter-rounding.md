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

The parameters stayed, and the control section reads the stop time through
.csparam. The envelope steps of the same testbench were moved into the reset at
the same time (doc/notes/pwm-envelope-step.md), which moves the figures more
than this rounding does, so the third-decimal change no longer matters and the
deck no longer keeps the literal values. A run that must repeat an earlier one
to the last digit needs the same source and tran lines as that run.
