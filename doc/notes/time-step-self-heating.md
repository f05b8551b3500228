# Time step and npn13G2 self-heating

The kit's npn13G2 is a VBIC model with self-heating on (`selft = 1` in sg13g2_hbt_mod.lib), which gives every device its own thermal node. When a transient takes steps that are long against the clock edges around them, Newton on these thermal nodes diverges. ngspice then prints "The temperature limiting function received NaN" and stops with "Timestep too small". The stop depends on the step sequence, so it came and went with the corner, the clock start time and the solver options, and it was first put down to the circuit (see divider-converter-saturation.md and loop-operating-point.md).

## Rule

Every transient bounds its largest step (the tmax argument of `tran`) by the fastest clock it carries. The bound is 1/50 of that clock's period for frequency and delay figures and 1/200 for jitter. Self-heating stays on, because turning it off changes the device.

## Runs behind the rule

| deck | corner | largest step | result |
|---|---|---|---|
| divider bench | slow | 25 ps (period/8 at 5 GHz) | NaN at 18.07 ns, nothing counted |
| divider bench, every npn13G2 at `selft = 0` | slow | 25 ps | counts 16, 32 and 63 |
| divider bench | slow | 5 ps (period/40) | counts 16, 32 and 63, 8.6 min CPU |
| divider bench | slow | 4 ps (period/50) | counts 16, 32 and 63, 317 s CPU |
| divider bench | tt | 4 ps (period/50) | counts 16, 32 and 63, 338 s CPU |
| divider bench | fast | 4 ps (period/50) | counts 16, 32 and 63, 345 s CPU |
| loop bench, whole-deck hold run | tt | 10 ps | NaN at 34 ns |
| loop bench, whole-deck hold run | tt | 5 ps | completes |

## Block benches

| bench | fastest clock | largest step |
|---|---|---|
| divider | 5 GHz input | 4 ps at every corner |
| ring | the ring, from 1.1 GHz (band 0 at tt) to 9.7 GHz (band 31 at fast) | 1/50 of an upper guess of each run's frequency, down to 1.84 ps at fast, band 31 |
| dcdl | 125 MHz reference | 5 ps and 20 ps, set by the delay resolution |
| pump | 125 MHz reference and div | 20 ps, set by the offset resolution |

The ring bench guesses the low end of each band from the band before it and the high end as 1.7 times the low end, and runs again with a finer step if the measured frequency comes out above the guess. Its first probe of band 0 takes 10 ps steps, a fiftieth of a 2 GHz period. Each run logs its step and frequency (`band 31 side 1 step 1.8362 ps at 9.72259 GHz`).

At 4 ps the divider bench needs 317 s to 345 s of CPU a corner, over its 5-minute budget. The ring (169 s at tt, 199 s at fast), dcdl (113 s at tt) and pump (102 s at tt) benches stay within it.

The NaN message is also printed once during the operating point of the ring and pump benches, before dynamic gmin stepping converges. It does not stop those runs.
