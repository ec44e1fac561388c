# Ramp: start step and dummy size

## Design

The reset switch (48 um, L = 0.13 um) shorts ramp to vbot while rst is high, and the ramp current is steered into vbot meanwhile. rstb comes from an inverter inside the ramp block, so it rises one gate after rst falls, when the switch is already open. On rstb two devices take channel charge back from the ramp: the dummy (drain and source on ramp) and the ramp-side steering switch.

## Failure: half-size dummy

With the 40 um switch of the first cut, the private ramp testbench at tt and code 30 gave a start step of -20.5 mV with no dummy and +5.2 mV with the half-size dummy (20 um). The switch does not put half of its channel charge on the ramp. vbot is driven through 20 ohm and the ramp node only through the capacitor, so more of the charge leaves through vbot. The step crossed zero at 16 um, 0.4 of the switch.

Later the steering switches were widened from 2 to 6 um to keep the ramp linear at ss_cold (see below). The ramp-side steering switch turns on with rstb, so it acts as part of the dummy, and the step moved by +3.5 mV at tt. The dummy was cut to 14.6 um to match.

## Failure: ramp droop at ss_cold

With 2 um steering switches the ramp at ss_cold and code 63, run with a 10 ns clock so that it passes 0.34 V, rose 4.6% slower between 0.30 and 0.34 V than between 0.13 and 0.17 V. Near 0.3 V the switch has under 0.15 V of overdrive at -40 C, its source node (isrc) ran away upwards, and charging that node took current from the ramp. At 6 um the same run gives 0.5% and at 10 um 0.3%.

## Result

Start step (ramp minus vbot, extrapolated from the fit between 1 and 5 ns after the end of rst back to the 50% point of rst falling), private ramp testbench, schematic, 100 fF standing in for the comparator input:

| corner | code 0 (mV) | code 16 (mV) | code 30 (mV) | code 48 (mV) | code 63 (mV) |
| --- | --- | --- | --- | --- | --- |
| tt | +0.29 | +0.35 | +0.39 | +0.43 | +0.49 |
| ss_hot | -0.05 | +0.02 | +0.09 | +0.17 | +0.26 |
| ss_cold | -0.92 | -0.83 | -0.75 | -0.63 | -0.52 |
| ff_cold | +0.67 | +0.70 | +0.72 | +0.77 | +0.82 |

The budget is ±1.5 mV at every corner.
