# Loop bench: whole-deck free run and trim

## Failure

At slow the ring of the ten transistor cycles ran at 3.946 GHz, 1.5 % under the trim target, and slipped a cycle, although the whole-deck free runs before it had trimmed vctrl twice more and reported the ring 0.12 % off (runs/loop.slow.txt, attempt 1).

## Cause

The bench's. The free run fitted the ring's period from 25 ns on, five nanoseconds before the first reference edge, but at slow the ring's tail lines settle only at about 36 ns. The ring ran 16 % fast at 24 ns, 1.9 % at 30 ns and 0.13 % at 34 ns, and it held 3.947 GHz from 38 ns to 90 ns (a 90 ns whole-deck free run at slow, band 31, vctrl 0.6384 V, outside signoff, schematic, ilro before its wire loads were raised). The short periods of the first nanoseconds pulled the fit up, and each trim lowered vctrl toward a ring that was already slow. At typical and fast the ring settles by 24 and 15 ns in the same runs, so those corners were not hit.

The same runs showed two smaller effects. vctrl steps down by 0.7 to 0.9 mV while vdd ramps, through the pump, and then creeps back toward vint on the filter's own time constant, about 10 uV/ns at first, which moves the ring by 0.02 to 0.03 % over a ten-cycle run. The devices' self-heating settles over some 40 ns after the bias has started.

## Second failure

With the window fixed (attempt 2 at typical), the ten cycles' ring came out 119 ps away from the free run's before the first injection (lead_in_offset_ps), so the first injection missed the lock point and the ring was still pulling in at the step. The whole deck starts from zero with no kick on the ring, so the ring starts from whatever asymmetry the solver leaves, and its phase changes with any tie cell that differs between two decks. The free run had injection off and dcode 512, and the ten cycles had injection on and the planned dcode. At fast the two happened to start 3 ps apart, and the ten cycles held lock.

## Fix

- The first reference edge comes at 36 ns at every corner.
- The free run is the ten cycles' deck with every code the same, up to its first injection. Its reference edge comes 3 ns after the start, and the ring is fitted over the edges before that edge's injection.
- The plan places the ten cycles' first reference edge for the free run's own dcode, so that the first injection lands on the lock point. When the dcode that would put div on ref differs by more than 5 ps, or the ring is more than a third of the locking range off, the free run is made again with that dcode and the new vctrl (at most three free runs).
- Each whole-deck run presets vctrl higher by the step that the run before it saw (first the settling run), so that vctrl starts at vint and stays there.
- A trim from the free run starts from the mean vctrl over the fitted window, not from the preset.

The ring deck runs 0.09 to 0.16 % faster than the whole deck at the same vctrl (whole_deck_offset_pct in runs/loop.*.txt), so a corner needs a second free run, and the 5 ps alignment has taken a third at typical.

## Open

With the shared codes the ten cycles at typical (attempt 3) started 0 ps from the free run, put their first injection at phase 0.906 of the ring against a planned 0.908, and held lock. The plan puts a div edge on the reference source's edge, though, not on ref at the detector, which comes through refbuf about 180 ps later, so div led ref by 185 ps at the end of that run (static_offset_ps), early read early in every cycle, and tracking lowered vint by about 27 uV a cycle through the ten cycles (doc/lock-transient.png). The plan needs refbuf's delay in the whole deck, read from the free run, and the early flop's decision point (loop-settling-run.md).
