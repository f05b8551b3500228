# Loop bench: ten-cycle run did not start in lock

## Failure

With the time step, the filter preset and the output injection in place, the ten-cycle run at typical still reported no lock. One reference cycle held 31 ring cycles, and the ring moved 39 ps after a 20 ps reference step instead of about 20 ps.

## Cause

Three things of the bench, none of the circuit.

- The first reference edge came at 20 ns, when the ring had only just started. Its period was still falling from 190 ps to 240 ps at 20.5 ns, because the bias lines finish starting at 16 to 21 ns.
- The hold run that was meant to place the first injection on the lock point ran from zero like the ten-cycle run, but the two decks differ in their tie cells, and the ring's start-up phase came out 57 ps apart in them. A separate run cannot place the ring's phase. The delay-line fit on its own deck also missed the delay in the whole deck by 33 ps, through the different loads on ref and dly.
- The ring therefore pulled in over the first eight cycles, moving 0.25 of a period later. Its edges crossed the injection instant, which the judge used as the boundary of each count, so a pull-in was counted as a lost cycle.

## Fix

- The first reference edge comes at 30 ns, when the ring runs at its trimmed frequency.
- The hold run is replaced by a free run of the whole deck (pump on hold, injection off). It gives the ring's free period in the whole deck, which sets the pull that each injection must supply and so the lock phase on the measured pull map, the divider's phase, and the delay from a reference edge to dly as the whole deck loads the line. dcode and the first reference edge are planned from these, so that div lands on ref.
- The ten-cycle run pulls in for eight reference cycles before the 20 ps step. Lock also requires the ring to move by under 5 ps in the cycle before the step.
- The judge counts ring edges between instants half a ring period from where the edges settle, so that only a true slip changes the count.
