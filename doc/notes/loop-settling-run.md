# Loop bench: settling run does not lock in 1.2 us

## Failure

The settling run (transistor bias, refbuf, dcdl, pfd, pump, filter and vtoi around the behavioural ring and divider) was started at typical 0.2 % below N f_ref with injection off. After 1.2 us the div edges still lay 5.6 ns from the reference edges, and vint was still rising by about 0.75 mV a reference cycle when injection came on, where tracking alone should move it by about 2 uV a cycle. The run took 1484 s of CPU for 29,393 steps, about 50 ms a step.

## Cause

Not found yet. The direction is right (vctrl below the trim, the detector asks for up), but the size suggests that the behavioural ring does not follow vctrl. Its frequency is read from v(tcc) - v(tsw) of the transistor vtoi through a fit made on the ring deck, and vtoi in the settling deck is loaded by a stand-in of the ring's tail units, so the steering voltage may lie outside the fitted span. Checking the steering voltage against the fit is the next step, before the run length is raised.
