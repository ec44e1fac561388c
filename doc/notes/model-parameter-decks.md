# Model parameter decks: run time and traps

## Failure: slope per code on the whole top

The first slope deck ran the analog top with the extracted core through codes
0, 1, 2, 4, 8, 16, 32 and 63, four periods each after a 100 ns power-up. It took
3 min 34 s of CPU at tt for 354 ns, about 15 ms per time step, so a whole
parameter set would have taken several minutes.

## Fix

The bit weights now come from operating points (benches/param_dc.sp) with the
ramp output held at 0.2 V, and the whole top runs only for the delays and the
absolute slope at one code, with the supply on from the operating point and
two periods per level (benches/param_chain.sp). A first period after a level
step is within 0.1% of duty of the second, and the first period after the
operating point is not (0.5% high at 80%), so two warm-up periods come first
and are not fitted.

## Failure: code sweep by steps

A DC sweep of the code in unit steps took 115 s for 64 points, because every
point that flips several bits failed Newton and fell back to gmin stepping. A
fresh operating point per code took about 1.5 s each for the same reason.

## Fix

One source now walks the code through 0, 1, 3, 7, 15, 31 and 63, each bit
rising over one volt of the sweep in 0.05 V steps. Every step is small, so the
sweep converges without gmin stepping after the first point, and the deck
(with the comparator's trip sweep of that time) took about 10 s. With the
second revision's trip sweep (doc/notes/comparator-hold.md) it takes 16 s of
CPU at tt (ngspice by hand on the deck of the check of be3ee62 with the sweep
of commit 7ca4411, core extracted, 2026-12-21).

## Failure: tolerance after reset

The chain deck sets `option reltol=1e-3` in its control block, as held_code
does. After the trial run and `reset`, the header's `.option reltol=1e-4` came
back and the main run took nearly twice the steps (4028 time points for 14
periods, against 2158 once the option is set again after `reset`, as it now
is).

## Failure: divider read under the precharge

With the precharge on at the operating point, filt1 is held at vref while
pwm is still low, and vref started at 0.64 V and took over 80 ns to settle.
The divider read 0.773 of vdd. The chain deck now keeps the precharge off,
the divider carries no load and reads 0.800, and the filter charges from the
operating point, which also gives its fit a large step to work on.

## Check: same draws in the chain and dc decks

Both decks put the blocks first, in the order of the analog top. At tt on
mismatch seed 1, the operating point of the two decks gave the bias OTA's
sense node at 99.681122 and 99.681123 mV and the comparator's tail reference
at 686.0172 and 686.0174 mV. Seed 2 moved them by 0.7 and 6.6 mV. The
extracted core's netlist of signoff was used for both.
