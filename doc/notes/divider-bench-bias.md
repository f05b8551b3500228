# Divider bench: real bias cell

The bench now takes every unit current from the bias cell, so each run starts from the supply ramp with `uic` and the count begins at 25 ns, after the bias has settled. The input clock starts at 18 ns, and the standalone div4 gets a burst of 12 periods at 700 MHz that ends before then. Only 5 GHz is checked. N = 16, 32 and 63 run one after the other in a single transient. The code bits change 4 input periods after a counted edge, the output period that is then running is discarded, and the next one is counted. The run pauses on a time stop about every N periods, and the rising edges of div on the stored waveform are counted before any measure is made, because a failed measure fails the signoff run.

| corner | f_max_ghz | conv_delay_ps | div4_ratio | CPU |
|---|---|---|---|---|
| tt | 5 | 222.85 | 4 | 197 s |
| slow | 5 (clock from 0 ns) | 313.37 | 4.0001 | 221 s |
| fast | 5 (clock from 0 ns) | 164.2 | 4.0004 | 339 s |

The slow and fast figures are from the same deck with the clock running from 0 ns. That variant stopped at tt (see below).

## Failure: the first runs

With the real bias cell in place of the ideal stand-in, the first bench counted from 2 ns, before the bias had started, and signoff got no figure from it. Its 15 transients were also too long, since a single 36 ns transient of the chain with the real bias costs about 150 s at tt.

## Failure: time step too small in cml2cmos

Several runs stopped with a time step too small at xconv.xqb, after the message that the VBIC temperature limiting function received NaN. The stop came 20 to 600 ps after the first clock edge when the clock started late (18 ns at slow, 21 ns at tt), and at 13.5 ns at tt with the clock running from 0 ns. Removing KLU, using gear integration or a different time-step limit did not help. The same runs with other start times or step limits passed, so the failure depends on the time-step sequence.

## Cause

Not confirmed. xconv.xqb, the unit copy that biases the comparator tail in ip/cml2cmos.sp, has its base on ib_cml (0.89 V at tt) and its collector on the pmos diode pb (0.53 V at tt). Its base-collector junction is forward biased by about 0.36 V, so the device sits in saturation. This is the most likely place for the model to produce NaN.

## Open

The bench has no time-step limit or clock start that passes at all three corners. The cell needs a collector for xqb above its base, for example a cascode between xqb and pb. That change is in ip/cml2cmos.sp.
