# Ring wire loads

The wire capacitors of ilro (cw1p to cw4n) stand for the routing of a floorplan that has not been drawn yet. They were 3 fF a node until the estimate below, which raised them to 11 to 18 fF. With the old band units that load took the slow corner's top band from 4.48 GHz to 3.98 GHz (band 31 at vctrl = vdd - 0.35 V, two short transients of a copy of the ring bench, schematic), so the band units were changed as well.

## Floorplan

The sizes come from the kit's KLayout PCells (library SG13_dev, bounding boxes read with `klayout -zz`): npn13G2 Nx=1 is 6.7 um by 7.1 um, the 300 ohm rsil load (w = 1 um, l = 42.5 um) 1.4 um by 43.6 um, a tail rppd (w = 1 um, l = 7.5 um) 1.4 um by 8.7 um, and a cap_cmim PCell is its plate plus 0.6 um on each side.

| part | contents | size |
|---|---|---|
| stage core | 8 npn13G2 of the two pairs and their cascodes, 20 tail npn13G2 with their rppd, two rsil loads | about 50 um by 45 um |
| band bank of a stage | 15 cap_cmim units on each output (249 um2 of plate a node, 500 um2 with the enclosure and spacing), the 15 switches in a column between the two halves, the 30 rhigh bleeds under the plates | about 34 um by 32 um |
| stage cell | core and bank side by side | about 84 um by 45 um |
| ring | four stage cells in two rows, mirrored so that the four switching and cross-coupled pairs meet in the middle | about 170 um by 90 um, plus a strip for the decoder, pulser and injection |

Stage order runs round the middle (1 and 2 in the upper row, 4 and 3 below), so every stage output reaches the next stage's bases across the middle in about 15 um, and no output runs the length of the ring. Each bank sits beside its own pairs. The tap of stage 2 leaves the ring for cmlbuf and the outputs of stage 4 leave it for the spine, each about 58 um from the middle to the edge of the block.

## Wire lengths a node

| net | inside the stage | to and along the own bank, with the stubs to 15 units | to the next stage's bases | other | total |
|---|---|---|---|---|---|
| op1, on1 | 15 um | 54 um | 15 um | 8 um to the injection cascodes | 92 um |
| tapp, tapn | 15 um | 54 um | 15 um | 58 um to cmlbuf | 142 um |
| op3, on3 | 15 um | 54 um | 14 um | | 83 um |
| ringp, ringn | 15 um | 54 um | 15 um | 58 um to the spine port | 142 um |

## Capacitance a micron

The ring nodes are routed on metal3, 0.5 um wide, with the two outputs of a stage side by side 1.5 um apart. The coefficients come from the nominal capacitance section of `$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech`:

| part | coefficient | a micron of wire |
|---|---|---|
| area to substrate | 11.994 aF/um2 over 0.5 um | 6.0 aF |
| fringe to substrate, both edges | 31.352 aF/um an edge | 62.7 aF |
| sidewall to the other output, at 1.5 um | 37.679 aF/um over (1.5 - 0.045) um, counted twice because the other output swings the opposite way | 51.8 aF |
| total | | 120 aF, taken as 0.12 fF/um |

Vias and crossings of lower metal add about 1 fF a node. The estimate a node is then:

| net | wire | vias | cw in ilro |
|---|---|---|---|
| op1, on1 | 11.0 fF | 1 fF | 12 fF |
| tapp, tapn | 17.0 fF | 1 fF | 18 fF |
| op3, on3 | 10.0 fF | 1 fF | 11 fF |
| ringp, ringn | 17.0 fF | 1 fF | 18 fF |

The spine input devices, cmlbuf input devices and the injection cascodes are instances of the benches and of ilro, so only their wire is in cw. The extracted ring will replace these capacitors once ilro is drawn.

## Band units

Every open band unit loads its ring node with its switch junctions and its two bleeds in series with the unit. With fifteen units a node that parasitic was about 40 fF at code 31 (doc/notes/ring-bleed-load.md), more than the whole new wire load. The bleeds were 20 kohm rppd (w = 0.5 um, l = 40 um), about 2 fF at each end. They are now rhigh of w = 0.5 um and l = 10 um, about 30 kohm with a quarter of the area, and the switches were narrowed from 1 um per 12 fF of unit to 1 um per 16 fF with a floor of 0.38 um. In the same short runs at slow (schematic, new wire loads) the top band ran at 3.98 GHz with the old units, 4.61 GHz with the rhigh bleeds and 5.02 GHz with the narrower switches as well, while band 0 at vctrl = 0.35 V stayed at 0.73 GHz. At fast, band 0 at the low end stayed at 1.72 GHz. The tails, loads, vtoi and bias were left as they were, so the ring's current and swing are unchanged.

## Results

With the wire loads and the new band units, the ring bench (schematic) gives:

| figure | tt | slow | fast |
|---|---|---|---|
| band 0 at vctrl = 0.35 V (GHz) | 1.12 | 0.74 | 1.72 |
| band 31 at vctrl = vdd - 0.35 V (GHz) | 7.46 | 5.01 | 10.67 |
| smallest overlap of adjacent bands (%) | 48.3 | 44.6 | 46.8 |
| k over the measured bands (/V) | 0.87 to 0.97 | 0.93 to 1.10 | 0.75 to 0.85 |
| smallest single-ended swing (mV) | 197 | 154 | 223 |
| largest npn Vce (V) | 1.20 | 1.29 | 1.08 |
| largest base-collector forward bias (V) | 0.29 | 0.27 | 0.30 |

The slow top band keeps 25% above 4.0 GHz and the fast bottom band 14% below 2.0 GHz, and k spans 1.46:1 over bands and corners (runs/ring.tt.txt, runs/ring.slow.txt, runs/ring.fast.txt). ilro drew 4.07 mA from vcc at tt (10.2 mW) at band 31 and the high end of vctrl in a copy of the ring bench (schematic, with switch widths that differ from ilro's by under 0.01 um), which is the four 1 mA tails and the injection bias as before, because the tails were not changed. The swing figure is the smallest over the measured bands and both ends of vctrl. At the low end of band 0, where the stages switch fully, it was 257 mV at tt, 220 mV at slow and 280 mV at fast in that copy.

## Injection

The pull of a pulse depends on the capacitance of op1 at the operating point, and at 4.0 GHz that is set by the frequency and not by how it divides between wire and band units. The injlock bench picks a band with fewer units on (band 21 at tt, 29 at slow and 13 at fast, against 22, 31 and 14 with 3 fF a node), and the pull stayed where it was: 38.9 ps at tt, 43.9 ps at slow and 22.6 ps at fast, with alpha 0.98, 1.10 and 0.57 (injlock bench with the kit cells' schematics, records since replaced by the runs with their extracted layouts). ib_inj and the pulse were therefore left as they were. The fast corner keeps 2.6 ps above the 20 ps that 0.25% needs, the same margin as before.

More margin at fast cannot come from more units alone. A copy of the injlock bench with 26 ib_inj units and the switch widened in proportion (w = 52 um, ng = 10) lost the pulse at fast, where the sg13g2_inv_4 no longer took the wider gate past vdd/2 and the pull fell to 11 ps, and at slow it narrowed the pulse from 72 ps to 44 ps and the pull from 43.9 ps to 24.7 ps, with the +0.25% run out of lock (schematic, with the committed cmlbuf). A stronger pulse needs a stronger driver stage in the pulser first.
