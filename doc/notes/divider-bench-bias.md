# Divider bench: real bias cell

The bench now takes every unit current from the bias cell, so each run starts from the supply ramp with `uic`. The input clock starts at 12 ns, while ib_cml is still rising, and the count begins at 17 ns, when ib_cml is within 2% of its final value at every corner (13 to 17 ns in the bias bench). The standalone div4 gets a burst of 12 periods at 700 MHz from 1.2 ns, which is read at the first pause. Only 5 GHz is checked. N = 16, 32 and 63 run one after the other in a single transient. The code bits change 4 input periods before the output period that follows a counted edge is due to end at the old N. That period is discarded, and the next one is counted (block-bench-cpu.md). The run pauses on a time stop about every N periods, and the rising edges of div on the stored waveform are counted before any measure is made, because a failed measure fails the signoff run.

| corner | f_max_ghz | conv_delay_ps | div4_ratio | last counted edge | CPU |
|---|---|---|---|---|---|
| tt | 5 | 221.95 | 4 | 58.3 ns | 264 s |
| slow | 5 | 313.88 | 4 | 58.2 ns | 235 s |
| fast | 5 | 164.48 | 4 | 57.6 ns | 359 s |

The largest step is 1/50 of the input period (4 ps at 5 GHz). With the clock at 18 ns and the count at 25 ns the last counted edges fell at 71.7, 71.6 and 63.6 ns (clean-clone CI run of commit 313b7b3) and the runs took 338, 317 and 345 s. The CPU times above were taken on a busier machine, so they fall by less than the simulated time. A trial with the count at 9 ns counted right at tt, but the cml unit current of the bias bench is 9 nA at 9 ns and 75 uA at 13 ns at tt, so N = 16 was counted on a bias still starting and the count start was moved back to 17 ns.

## Failure: the first runs

With the real bias cell in place of the ideal stand-in, the first bench counted from 2 ns, before the bias had started, and signoff got no figure from it. Its 15 transients were also too long, since a single 36 ns transient of the chain with the real bias costs about 150 s at tt.

## Failure: time step too small in cml2cmos

Several runs stopped with a time step too small at xconv.xqb, after the message that the VBIC temperature limiting function received NaN. The stop moved with the clock start time and the corner, and gear integration, removing KLU and the step limits tried then did not help. xqb was suspected because its base-collector junction is forward biased.

The cause is the time step. Newton on the npn13G2 self-heating node diverges when a step is long against the clock edges (see time-step-self-heating.md). With the largest step at 1/50 of the period the bench counts 16, 32 and 63 at every corner, with self-heating on and cml2cmos unchanged.
