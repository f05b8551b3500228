# dcdl: switched-load delay line

The line delays the buffered reference (ref) to dly, which fires the pulser in ilro on its rising edge. It is a chain of 20 kit inverters. Two sg13g2_inv_1 at the input present one small gate to ref. Then nine stages follow, each an sg13g2_inv_4 that pulls a loaded node down on the rising edge of dly and an sg13g2_inv_1 that receives it and drives the next stage. The last receiver drives dly. Every loaded stage is built alike, so a unit load weighs the same wherever it sits.

A unit load is the gate of an sg13_lv_nmos (0.82 µm × 1 µm, source, drain and bulk at vss) behind an sg13_lv_pmos switch (1.4 µm) in series with the node. A minimum sg13_lv_nmos keeper holds the gate of an off unit at vss. The pmos carries the falling edge, which is the edge that sets the delay of the rising edge of dly, down to about |Vtp|. Groups of units are single devices with m equal to the number of units.

| stage | load | select |
|---|---|---|
| 1 to 7 | 16 units each | segment k is in when dc9..dc7 is k or more |
| 8 | 1, 2, 4 and 8 units | dc3, dc4, dc5, dc6 |
| 9 | 1, 2 and 4 fine units (0.33 µm × 0.4 µm gate, 0.28 µm switch) | dc0, dc1, dc2 |

The three coarse MSBs are decoded to a thermometer by one kit gate a segment (nor3, nor2, a21oi, inv, o21ai, nand2, nand3, all giving a low select), and the four coarse LSBs switch binary groups, so the coarse code is monotonic by construction. Each select line is driven in proportion to the units it switches (buf_16 for a segment, inv_1 to inv_8 for the binary bits), which keeps a segment equal to sixteen binary units. A fine unit is about a fifth of a coarse unit. All codes are static 1.2 V CMOS levels and may change only while ref is low.

## Figures

From benches/dcdl.sp, which measures every coarse code at fine 0 and every fine code at coarse 64, with dly loaded by an sg13g2_inv_2 driving an sg13g2_inv_1. Delays are from the 50% crossing of ref to that of dly.

| figure | tt | slow | fast | limit |
|---|---|---|---|---|
| largest coarse step (ps) | 8.13 | 10.45 | 7.24 | at most 12 |
| smallest coarse step (ps) | 5.38 | 8.73 | 3.92 | above 0 |
| coarse span (ps) | 836 | 1174 | 654 | at least 500 |
| span around code 64 (ps) | 830 | 1164 | 650 | at least 620 |
| largest fine step (ps) | 1.39 | 1.84 | 1.08 | at most 2 at slow |
| fine span (ps) | 9.03 | 12.28 | 7.01 | at least the largest coarse step (missed at fast) |
| delay at code 0, rising (ps) | 1050 | 1469 | 750 | |
| delay at coarse 127, fine 0, rising (ps) | 1886 | 2643 | 1404 | |
| delay at code 0 and 1023, falling (ps) | 968, 1752 | 1379, 2437 | 702, 1280 | |
| supply current at 125 MHz, code 0 and 1023 (µA) | 66, 222 | 62, 202 | 70, 248 | |
| largest voltage between nodes of the line (V) | 1.31 | 1.25 | 1.38 | under 1.6 |

A unit that is switched in while ref is low takes charge from its node, which is then held high. With dc8 and dc9 ramped together in a private run, which switches in six segments at once, the worst node dipped to 0.76 V at slow and dly stayed low at every corner.

The static current of the line is 18 nA at code 0 and 68 nA at code 1023 at tt, rising with the number of units in as their gates leak. The step moves about 1.8:1 between slow and fast. The largest step at slow has 13% margin to 12 ps and the span around code 64 at fast 5% to 620 ps (dcdl-span-64.md).

## Bench

Every code bit is driven by one of two shared kit tie cells (sg13g2_tiehi, sg13g2_tielo) through a pair of bench resistors, 1 Ω to the selected tie cell and 1 GΩ to the other, which alter swaps between runs. One deck therefore steps through all 136 codes on a single line, about 180 devices, where 136 lines in parallel would put some 20000 devices into every time step. The reference edge and code 0 are run once with 5 ps steps. Each coarse run takes 20 ps steps with breakpoints every 5 ps over ±20 ps around the expected dly edge, which resolves a coarse step to about 0.5 ps, and the fine runs take 5 ps steps throughout (doc/notes/dcdl-bench.md). One reference period at code 0 and one at code 1023 give the falling-edge delay, the supply current and lv_max_v, the largest difference between any two nodes of the line, which bounds the voltage across every device.
