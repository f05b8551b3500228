# Loop bench: operating point of the whole deck

## Failure

ngspice finds no operating point for the whole transistor deck (ip/jamclk.sp with every cell). Gmin stepping, source stepping and the transient operating point all fail, and the first npn13G2 evaluated after the failure reports a NaN to its temperature limiting. Block by block, the bias, the ring with vtoi and spine, the detector with the pump, and the delay line each converge. The divider chain with cml2cmos and the kit flip-flops on div does not, with a balanced or an unbalanced clock. Clamping every node with .ic to the last point of an earlier start, or giving the same values as .nodeset, did not help either: Newton still fell back to gmin stepping.

## What the bench does instead

Every whole-chip run of the loop bench starts from zero with uic, as on silicon: vdd ramps in 20 ps, so that the filter keeps its preset charge through the pump's junctions, and vcc ramps in 0.5 ns. The first reference edge comes at 20 ns, once the bias cell has started (it was given a fast start-up for this, see bias-start-up.md). The open-loop ring runs of the band search and trim use a small deck of bias, vtoi, ilro, spine and cmlbuf, which has an operating point of its own, and fall back to a start from zero.

## NaN in the runs from zero

The runs from zero stopped with the same NaN once the divider started counting. The cause is the time step and not the circuit. Newton on the npn13G2 self-heating node diverges when a step is long against the clock edges (see time-step-self-heating.md). The whole-deck hold run at typical stopped at 34 ns with a largest step of 10 ps and completed with 5 ps. Every loop deck must bound its largest step to 1/50 of the period of the fastest clock it carries, with self-heating left on.
