# Divider bench: operating point

## Failure

The operating point of the bench failed (VBIC temperature limiting received NaN, then gmin and source stepping failed) once the kit flip-flops of div4 and the detector stand-in hung on div. The chain alone, or with an inverter on div, converged.

## Fix

The bench ramps vcc and vdd from zero in 0.5 ns and starts the transient with uic. The ramp also lets every CML latch fall into a definite state, which a balanced operating point would not give. Note that the bias cell must start within the first nanoseconds of each run for this to work.
