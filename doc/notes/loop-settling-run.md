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
