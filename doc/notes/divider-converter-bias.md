# cml2cmos: tail bias in saturation

## Failure

The pmos diode that takes the unit current of the bias npn in cml2cmos was 2 um wide at 0.26 um. At 100 uA it needed 0.96 V of gate drive, so the npn collector sat at 0.24 V, below its base.

## Fix

The diode and its mirror are 8 um wide. The gate drive drops to about 0.6 V and the npn collector sits near 0.6 V.
