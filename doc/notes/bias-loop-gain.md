# Bias: OTA loop gain and headroom

## Design

The bias OTA is a two-stage amplifier. A pMOS pair (24/1.5 um, bulk at vdd) on an rppd tail from vdd feeds an nMOS mirror. The second stage is an nMOS copy of the mirror load with an rppd load from vdd, and a 1 pF Miller capacitor with a 20 kohm rppd in series compensates it. The second stage drives the gate of the nMOS follower whose source holds vbot across the unit rppd.

## Failure: single-stage OTA

The first version was a single-stage OTA (the same pair and mirror, output straight onto the follower gate). On the private DC testbench (bias with vbot at 0.1 V through 20 ohm, one cascoded pMOS unit and one nMOS unit as loads) the resistor voltage missed vbot by +4.9 mV at tt and by -2.5 mV at ss_cold, which is 5% and 2.5% of Iu. The loop gain measured on the bias_loop testbench was 28 dB. Two things limited it. The pair's drain-source voltage at ss_cold was only 0.12 V, because the follower gate sits at about 0.46 V and the pair's source at 0.58 V, and the output resistance of L = 1.5 um pMOS against L = 5 um nMOS gives little gain at 2.5 uA per side.

## Fix

- The pair's bulk went to vdd, which raises its source by the body effect and gives the pair 0.2 V of drain-source voltage at ss_cold.
- A second gain stage was added. Its device is a copy of the mirror load and its rppd load from vdd tracks the tail resistor, so the first-stage output sits at the mirror voltage and the systematic offset stays below 0.4 mV at every corner.
- A left-half-plane zero from the 20 kohm resistor in series with the Miller capacitor replaced the right-half-plane zero. With 10 kohm the phase margin was 48 to 52 degrees, with 20 kohm 68 to 80 degrees. At 36 kohm ff_cold showed a second gain crossing at 46 MHz with 42 degrees, so the value stays near 20 kohm.

## Result

bias_loop testbench, schematic, with 3 pF on pgate, 1 pF on pcasc and 0.5 pF on ngate as stand-ins for the consumers:

| corner | DC loop gain (dB) | unity gain (MHz) | phase margin (deg) | resistor voltage error (mV) |
| --- | --- | --- | --- | --- |
| tt | 45.2 | 7.5 | 73.3 | +0.21 |
| ss_hot | 42.0 | 4.2 | 67.3 | +0.41 |
| ss_cold | 47.3 | 6.9 | 79.0 | +0.07 |
| ff_cold | 47.3 | 14.2 | 79.5 | +0.06 |

The limit is 45 degrees at every corner. The same testbench runs the complete bias from the supply ramp (0 to vdd in 20 ns). The unit current is within 1% of its final value after 123 ns (ff_cold) to 192 ns (ss_hot), and there is no other state to start from.
