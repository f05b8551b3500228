# Loop bench CPU time

The loop bench's budget is 25 minutes of one thread a corner. It takes 54 minutes at typical and 70 at fast in attempt 2, and 62 at typical in attempt 3, which made three free runs (runs/loop.*.txt), because the whole transistor deck costs 46 ms a time step at typical and 66 ms at fast with KLU, and the 50 steps a ring cycle that self-heating needs (time-step-self-heating.md) put some 205 steps in every nanosecond of it.

## Parts

CPU seconds of one thread, schematic, attempt 2 (build/loop/a2_*, see runs/loop.*.txt).

| part | typical | fast | what sets it |
|---|---|---|---|
| band search, 5 ring-deck runs | 92 | 110 | 3 ns from the operating point and a count over 3 ns each (4.5 ns from attempt 3) |
| trims, 4 ring-deck runs | 92 | 123 | 9 ns each |
| delay-line fit | 41 | 35 | 18 ns of four lines |
| pull map | 183 | 270 | 7 pulses 8.1 ns apart on the ring deck |
| settling run | 503 | 466 | 0.9 us at up to 160 ps a step, some 15,000 steps |
| whole-deck free runs, two | 823 | 1168 | 46 ns each from zero, 9,700 steps |
| ten cycles on the whole deck | 1480 | 2044 | 36 ns of start-up, 4 pull-in and 10 measured reference cycles, 31,000 to 32,000 steps |
| total | 3215 | 4217 | |

The whole deck takes about three quarters of the total. Its start-up from zero (36 ns, until the bias cell and the ring's tail lines have settled) is paid in every whole-deck run, and the ten measured cycles alone need 80 ns, about 1,000 s at typical and 1,350 s at fast.

## What was cut

- The first reference edge waits for the ring's tail lines (36 ns) instead of a fixed 30 ns, but the pull-in before the step is 4 reference cycles instead of 8, and from attempt 3 a free run ends 3 ns after its one reference edge at 39 ns, at 42 ns instead of 47.6 ns.
- The band search counts over 4.5 ns, and the pull map uses 7 pulses at a stride of 3/7 of a period instead of 9 at 3/8.
- The settling run is limited by reference cycles, 60 with injection off and 50 with it on, instead of 0.8 and 0.4 us.
- The largest step of the whole deck is a fiftieth of 1.01 times N f_ref instead of 1.04 times.

## What it would take

Two changes would bring the whole deck near one start-up and the ten cycles. The free run and the ten cycles are the same deck up to the first injection, so one run could stop after the free window, let the bench place the reference edges, and go on (the injlock bench already moves a source between a stop and a resume). And the start-up could begin from the bias cell's and the thermal nodes' values at the ring deck's operating point instead of from zero. Even then the ten cycles at fast alone come near 25 minutes at 66 ms a step, so the budget also needs fewer Newton iterations a step or a smaller deck, and neither was tried here.
