# Reset test: unknown outputs counted on every cycle

## Failure

The first reset test (tb/scaduty_cal_reset_tb.sv) tested the outputs with
`$isunknown({trim, hold, strobe, done})` and counted every cycle as unknown,
although the printed values were all 0 or 1. A short Icarus 13 run showed that
`$isunknown` returns 1 for a concatenation whose bits are all known, and 0 for
the same bits held in one vector. The first run also never ended, because a
runt reset pulse was released before it was asserted and the negative delay
became a huge one.

## Fix

The test now tests the reduction XOR of the outputs against x (`^{...} === 1'bx`),
which is x when any bit is x or z. Runt pulses are released a fixed 0.1 cycle after
they are asserted, and a watchdog stops the run with `$fatal` after 2000 cycles.
With the RTL unchanged the test reads `reset_unknowns = 0` over 895 cycles. With the
reset of strobe removed from a scratch copy of the RTL it reads 22, so the monitor
does see an output left at x.
