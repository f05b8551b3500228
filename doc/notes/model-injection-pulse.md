# Injection pulse in the loop model

The first model ring applied each injection as a 30 ps rectangle from a dac bridge and read the pull map at the ring's phase during the pulse, shifted back by half a width. With hand-typed typical fits it locked about 1 ps (10 %) away from the pull that the free-running ring needed, and the phase at each injection alternated between two values from one reference cycle to the next. Three faults added up. A bridge's ramp ends are no breakpoints, so the solver stepped across the pulse's edges and integrated a triangle of the wrong area. The first step after each breakpoint is a backward Euler step, which doubles the area of a ramp that starts there. Reading the pull during the pulse made it depend on the pull already applied, which raises the map's effective slope above 2 where α is near 1 and so gives the two-cycle oscillation.

The pulse is now a triangle whose three corners are digital events, with a copy one width later to mark the last corner, and the ring bounds its step to a quarter of a width from 30 ps before the pulse to its end. The pull is read at the phase the ring had when the pulse began, from its cosine and sine delayed by three widths through two transmission lines and advanced by the free run since. The model then locks within 2 % of the needed pull, with the same phase at every injection.

The transmission lines first carried the phase node itself, which grows to thousands of cycles during the band search. Their step control then stalled the solver at the first band change of a cold start at N = 16. They now carry the cosine and sine, and only in a window that closes 30 ps before each pulse, so they hold nothing while the ring runs far from N f_ref.
