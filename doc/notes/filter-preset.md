# Loop filter lost its preset in every run from zero

## Failure

Every whole-chip and settling run of the loop bench started with vctrl and vint near 0 V instead of the trimmed value near 0.59 V at typical. In the ten-cycle run the ring ran at 2.72 GHz (22 cycles a reference period) instead of 4.0 GHz, and the settling run's vint rose by 0.75 mV a reference cycle, the pump's full rate, because it was slewing up from 0 V.

## Cause

The kit's cap_cmim is a subcircuit of a 55 mohm plate resistor in series with the capacitor, whose own node (1) is internal. Under uic an .ic on the filter's ports does not reach that node, so the capacitor starts at 0 V and pulls the port down to it within picoseconds. The open-loop ring runs were not affected, because they start from an operating point.

## Fix

The loop bench sets the initial voltage on each filter capacitor's own node (v(xfilter.xc1.1) and v(xfilter.xc2.1)) as well as on the ports. Every run of the bench prints vctrl 2 ns after its start and stops when it lies more than 5 mV from the preset, so that a lost preset can never pass as a result.
