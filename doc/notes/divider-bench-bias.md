# Divider bench: real bias cell

The bench now takes every unit current from the bias cell, so each run starts from the supply ramp with `uic` and the count begins at 25 ns, after the bias has settled. The input clock starts at 18 ns, and the standalone div4 gets a burst of 12 periods at 700 MHz that ends before then. Only 5 GHz is checked. N = 16, 32 and 63 run one after the other in a single transient. The code bits change 4 input periods after a counted edge, the output period that is then running is discarded, and the next one is counted. The run pauses on a time stop about every N periods, and the rising edges of div on the stored waveform are counted before any measure is made, because a failed measure fails the signoff run.

| corner | f_max_ghz | conv_delay_ps | div4_ratio | CPU |
|---|---|---|---|---|
| tt | 5 | 222.29 | 4 | 338 s |
| slow | 5 | 313.71 | 4 | 317 s |
| fast | 5 | 164.5 | 4 | 345 s |

The largest step is 1/50 of the input period (4 ps at 5 GHz).

## Failure: the first runs

With the real bias cell in place of the ideal stand-in, the first bench counted from 2 ns, before the bias had started, and signoff got no figure from it. Its 15 transients were also too long, since a single 36 ns transient of the chain with the real bias costs about 150 s at tt.

## Failure: time step too small in cml2cmos

Several runs stopped with a time step too small at xconv.xqb, after the message that the VBIC temperature limiting function received NaN. The stop moved with the clock start time and the corner, and gear integration, removing KLU and the step limits tried then did not help. xqb was suspected because its base-collector junction is forward biased.

The cause is the time step. Newton on the npn13G2 self-heating node diverges when a step is long against the clock edges (see time-step-self-heating.md). With the largest step at 1/50 of the period the bench counts 16, 32 and 63 at every corner, with self-heating on and cml2cmos unchanged.
