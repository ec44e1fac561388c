# Whole-circuit run time with the extracted core

## Failure

With the core extracted, the pwm and supply_step benches no longer finished
within their 20-minute limit at any corner (`signoff sim signoff/scaduty.toml
pwm supply_step -j 4`, 2026-12-20, stopped by the limit). The extracted core
holds about 215 MOS devices against about 40 in its schematic, because every
finger of the common-centroid pair, its dummies and the driver rows is a
device of its own. Over the first 300 ns of the pwm deck at tt, ngspice took
the same number of time points (14,639 against 15,482) but spent 178 s in
device evaluation against 76 s on the schematic.

## Fix

The three whole-circuit decks (pwm, supply_step, held_code) run at ngspice's
default relative tolerance of 1e-3 instead of the configuration's 1e-4, set
in each deck's control block. Block benches keep 1e-4, since they measure
delays to a few ps and offsets to tenths of a mV.

Over the same 300 ns the time points halved (7,317 extracted, 7,635 on the
schematic) and the extracted run took 105 s instead of 198 s. On the schematic
every pwm edge moved by at most 12 ps, both edges nearly alike, and the duty
of every period by 0.07 to 0.11% (the last 20 periods compared). That is
within the 0.1% resolution of the duty figures, far below the 4% limit.

## Time limit

A run of the whole check on a clean clone (2026-12-20), with other simulations
sharing the machine's eight cores, still stopped the pwm bench at tt and
ff_cold at 20 minutes, while ss_hot and ss_cold finished after 19. Alone on the
machine the four corners took 11 to 13 minutes side by side. The pwm and
supply_step benches now have 30 minutes, the most a run may take.
The supply-step bench later became a held-code run from the operating point
(doc/notes/bench-run-time.md), about 4 minutes a corner, and has 20.
