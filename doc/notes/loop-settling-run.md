# Loop bench: settling run did not lock

## Failure

The settling run (transistor bias, refbuf, dcdl, pfd, pump, filter and vtoi around the behavioural ring and divider) was started at typical 0.2 % below N f_ref with injection off. After 1.2 us the div edges still lay 5.6 ns from the reference edges, and vint was rising by about 0.75 mV a reference cycle. A second run with the filter preset repaired (filter-preset.md) settled in frequency but held div 1.39 ns behind ref, with vctrl 3 mV above vint.

## Cause

Two faults of the bench, not of the circuit. The filter started near 0 V, because the preset was lost on the cap_cmim internal nodes (filter-preset.md). And the two kit buffers that carry the mode step into inj_en and track were written with input and output swapped (the kit's cells take the output pin first), so track floated at mid-rail. The detector's nor3 gate on up then fought the half-on input and its output reached only 0.63 V, so the pump delivered a fraction of its charge. The same swap put the delay line's two load inverters in the bench's delay-line fit and in the settling deck backwards, driving dly instead of being driven by it.

## Fix

The buffers and inverters now follow the kit's pin order (output first). With both repairs, the settling run at typical locked through the transistor pump 0.12 us after the first reference edge, and with injection and tracking on and a detuning of +5e-4, vint fell (settling run of the loop bench at typical, standalone, schematic). Since lock comes within about 15 reference cycles, the acquisition phase of the run was cut from 1.2 us to 0.5 us.

## Tracking test

In the first repaired runs the injection phase started from the preset dcode, so div sat tens of picoseconds off ref and the early flop read the same side whatever the detuning, which made the sign of vint's slope a property of that offset. The settling run now sets dcode from the pull map and the delay-line fit so that the lock point falls under the reference edge, as calibration would, and detunes the ring by +5e-4 and then by -5e-4. vint must fall faster under the first than under the second. The difference leaves out the slow discharge of vint that both halves share.

In the loop bench at each corner (runs/loop.*.txt, schematic) the settling run locked through the transistor pump with injection off within 0.15 to 0.19 us, with div at most 15, 28 and 33 ps from ref over the last 32 cycles before injection (typical, slow, fast). With injection and tracking on, vint moved as follows, in uV a reference cycle.

| corner | under +5e-4 | under -5e-4 | tracking share |
|---|---|---|---|
| typical | -0.028 | -0.020 | 0.004 |
| slow | -0.058 | -0.003 | 0.028 |
| fast | +0.004 | -0.015 | -0.010, wrong sign |

The tracking share is far below the 2 uV a cycle that a tracking charge of 0.3 fC on the 160 pF of C1 would give, and at fast it has the wrong sign. The tracking charge of the pump has not been measured on its own yet, and it is listed as pending with the lock row at fast.

## Tracking test could not resolve the detuning

In attempt 2 at typical and fast, div still lay 40 to 90 ps behind ref under both detunings, so early read late in every cycle of both halves and the test compared two slopes of the same sign (settle_early_share_fast and settle_early_share_slow both 0). Two things of the bench put it there. The delay-line fit runs each line behind its own refbuf with a lighter load on ref, and the settling deck's line came out 40 to 60 ps slower at the same code (a copy of the settling deck at typical, outside signoff, schematic). And the behavioural pulser acts half its 30 ps width after dly, where the pull map's phase is taken at dly itself. The detuning of 5e-4 moved div by only a few picoseconds against that offset. The tracking charge itself was near zero in those runs, because the pfd's tracking pulse was a runt; the pump and pfd have been repaired since.

The settling run now starts with a probe of its own deck (1.5 reference cycles, injection off) that measures the delay line and refbuf as that deck loads them, and sets dcode from it, less half the pulse width. The detuning is 1.5e-3 of each sign, within the locking range at every corner, so that the lock point moves by 20 to 50 ps. The bench prints the share of cycles in which early read early in each half (settle_early_share_fast, settle_early_share_slow).

With the probe (attempt 3), div sat within about 30 ps of ref at the switch, and tracking now moved vint by 18 to 32 uV a cycle. At slow the test passed in a run that was stopped later for another change: early read early in every cycle under +1.5e-3 and in 14 % under -1.5e-3, and vint moved by -32.4 and +20.4 uV a cycle. At typical it failed: div lay 15 ps ahead of ref under +1.5e-3 and 34 ps behind it under -1.5e-3, early read early in 21 % and 14 % of the cycles, and vint rose under both (21.5 and 17.9 uV a cycle). Sorted by div's lag, the early flop reads early only once div leads ref by 18.5 ps at typical and 17.5 ps at slow (vdd/2 crossings of div and ref at the detector's inputs in these runs), so the bench's target of div on ref lies 18 ps on the late side of the flop's decision. A calibration by early, as the logic does it, would settle on the decision point. The settling run needs that step, a short injected run of its own deck that finds where early changes and where div sits, before the detuning halves.
