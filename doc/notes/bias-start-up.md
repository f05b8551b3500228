# Bias start-up

Every whole-chip run ramps vdd and vcc from zero in 0.5 ns with `uic`, so the bias cell must start from all nodes at 0 V. The first cell took 110 to 270 ns. Its 5.5 uA core drove about 1.7 pF of 1 um mirror gates on pg and 1.2 pF on ng, and its self-biased loop therefore settled with a time constant of about 15 ns. After the core, the tap amplifier slewed gf with 10 uA into 0.6 pF, and each line slewed 2.4 pF with the unit current. The stages settled one after another.

The cell now starts in 13 to 17 ns. The changes are these:

- The core runs at 13 uA with 0.5 um devices (rppd 6 kohm).
- The heavy pmos mirrors (xmcp, xmq, xma0 and the follower bias) sit on a separate node pb, fed at 48 uA through a cascoded copy of xm1. Only xmt stays on pg, because the PTAT share must track xm1 over the corners, and the pb copy drifted by up to 15% over the corners.
- The line followers are biased from their own node nf instead of ng.
- The vcc mirror uses l=0.6 um.
- The amplifier tail is 26 uA, and the dominant capacitors are 0.1 pF on gf and 0.3 pF on each line node.
- Pre-charge followers bring vbe and the line nodes to about vdd - vt, and gf to about vbe - vt. Each of them stops below the final voltage of its node. They hang on vp, which is switched by en, so that a disabled cell draws no current through them.

## Results

The bench ramps both supplies in 0.5 ns with `uic` and ties en high through sg13g2_tiehi. Each npn line is loaded by one measured unit copy, and ib_ring and ib_cml also carry 200 more units. ib_vtoi and ib_cp end in diode-connected lv nmos devices. The start-up time is the time after the end of the ramp when the unit current last leaves the band of 2% around its final value.

| case | tt | slow | fast |
|---|---|---|---|
| 0.5 ns ramp, start-up (ring, cml / inj) | 16.0 / 14.2 ns | 16.0 / 17.1 ns | 13.2 / 13.1 ns |
| 0.5 ns ramp, unit current overshoot | 3.2% | 0.8% | 4.7% |
| vcc 0 to 100 ns, vdd 150 to 250 ns, start-up after vdd is up | 4.3 ns | 7.5 ns | 3.2 ns |
| same, unit current overshoot | 4.0% | 7.6% | 3.5% |
| en rising with the supplies up, one unit a line, start-up | 23 ns | 28 ns | 15 ns |
| same, unit current overshoot | 10% | 5% | 8% |
| same, 201 units on ib_ring and ib_cml, overshoot | 17% | 11% | 11% |

Over both supply ramps, no lv device sees more than 1.33 V (fast, the line pre-charge xmpr) and no npn13G2 sees more than 1.23 V collector to emitter. A step of 100 uA of extra load on a line with 201 units dips the line by 30 to 40 mV, and the line recovers within about 5 ns with one undershoot of about 5 mV at the release. The replica loop answers a 10 uA step into vr without overshoot.

The overshoot when en rises with the supplies already up comes from gf, which slews with the full tail before vt is settled. Lowering the tail to 17 uA keeps it under 10% but makes the slow start-up 19 ns after the ramp.

## Attempts

Start-up times are for the 0.5 ns ramp at tt unless a corner is named.

| step | change | start-up |
|---|---|---|
| 0 | first cell | 153 ns |
| 1 | stronger st pull-up and kick device | 207 ns, the kick held ng at a middle level |
| 2 | kick buffered by two inverters, pre-charge from the kick | 109 ns, the kick fired in bursts and the core fell back each time |
| 3 | heavy mirrors on pb, short follower bias devices | 87 ns, pb carried 1.4 times the intended current (drain-induced barrier lowering in xmn) |
| 4 | core at l=0.5 um | 47 ns |
| 5 | follower bias on nf, line pre-charge, line capacitors 0.6 pF | 25 ns (slow 33 ns) |
| 6 | cascode on xmn, line capacitors 0.3 pF, gf capacitor 0.1 pF | 26 ns (slow 32 ns), core still slow |
| 7 | core current doubled | 17 ns (slow 21 ns), unit current spread 3.4% |
| 8 | xmt back on pg, divider trimmed | 16 ns (slow 19 ns), spread 0.7% |
| 9 | vcc mirror at l=0.6 um, gf pre-charge gated by pb | 15 ns (slow 17 ns), but 44 to 63% overshoot when en rises with the supplies up, because pb sits at vdd then |
| 10 | gf pre-charge gated by vbe | 17 ns (slow 20 ns), overshoot under 5% |
| 11 | long vbe pre-charge device, stronger kick | 16 ns (slow 19 ns) |
| 12 | amplifier tail 26 uA, divider trimmed again (current cell) | 16 ns (slow 17 ns) |

The following changes were tried and dropped:

- A 34 uA tail with 4 um by 4 um mirror devices. The mirror pole gave 30% overshoot.
- A gf capacitor of 0.04 pF. This gave 8% overshoot and a slower start.
- Line capacitors of 0.15 pF. These made the line ring after a load step.

## Bench step

The bias bench holds the step to 10 ps along the 0.5 ns supply ramp by forced time points and to 50 ps after it, where it took 10 ps steps over the whole 1.2 us before. This cut its CPU from 117 to 137 s a corner to 28 to 31 s. startup_ns moved from 21.1, 23.2 and 16.2 ns to 22.0, 24.6 and 16.8 ns at tt, slow and fast, because the slow last exit from the 2% band is sensitive to the step, while ib_r_rsil_v did not change in its fourth digit (runs/bias.*.txt). A private run at tt with a 20 ps bound after the ramp gave 21.5 ns.
