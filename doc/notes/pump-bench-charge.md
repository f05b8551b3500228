# Pump bench: charge of a cycle

The pump bench finds the static phase error from the charge that the pump puts into vctrl in each reference cycle, read through a 0 V source in series with the pump output. A step of 1 ps in offset is about 0.03 fC of charge, so the charge of a cycle must be right to a few hundredths of a femtocoulomb.

## Failure

The shortened bench (largest step 160 ps, a fiftieth of the reference period, with the pacer described below) first missed phase_error at fast with 447 ps: at vctrl = 0.35 V the cycles at 0 and -60 ps gave the same charge. The same deck, with the sense current written out and summed by the trapezoid rule, gave 1.38 fC and -0.52 fC for those cycles, a normal slope of about 32 uA.

## Cause

`meas tran ... integ` between the cycle bounds returned 0.11 fC and 0.10 fC from the same points, so the measure and not the simulation was wrong. Where the step varies it disagreed with the trapezoid sum by up to 1.3 fC. The earlier bench with its fixed 20 ps steps was affected less, by up to about 0.2 fC, which moved its offsets by a few picoseconds.

The step needs care as well. The pump's charge of a few fC is far below ngspice's chgtol of 10 fC, so truncation error never limits the step around the pump's edges. With a plain 160 ps bound the charge of a cycle moved by up to 1.7 fC against a run with 20 ps steps.

## Fix

Charges are now read as differences of the running integral `integ()` of the sense current at the cycle bounds. The bench keeps the 160 ps bound and adds a step pacer: a sine source on a capacitor of its own, unconnected to the circuit, switched on from 1.05 ns to 1.9 ns after each measured reference edge, whose truncation error holds the step near 10 ps while the pump and the tracking pair switch. With the pacer the charges agreed with the 20 ps run within 0.07 fC at tt. The zero-charge offset is taken from cycles at -60, 0 and +60 ps. In the ideal pump the charge bends at zero offset, so interpolating on either side of the middle cycle follows one straight part.
