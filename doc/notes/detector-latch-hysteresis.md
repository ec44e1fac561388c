# Detector: state-dependent load on the StrongARM outputs

## Cause

In the first version the StrongARM outputs o1 and o2 drove the NAND SR latch directly. The gate capacitance each output saw depended on the state the latch held, because the channel under the NAND input device is inverted only on the side whose other input is high. The output that had to fall to change the state was the more heavily loaded one, so the comparator favoured the held decision. On the detector testbench at tt (stand-in two-inverter driver), a strobe with filt2 10.2 mV above ref2 (81% duty) still decided low, and every strobe read low.

## Fix

Each output now drives two small inverters in series before the NAND latch. Their input state is the same at the start of every strobe (o1 and o2 reset high), so both outputs see the same fixed load. With the buffers the detector testbench makes no wrong decision at tt, ss_hot, ss_cold or ff_cold (schematic, real driver).
