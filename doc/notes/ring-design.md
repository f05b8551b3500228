# Ring oscillator (ilro, vtoi, spine)

## Ring

ilro is a four-stage differential CML ring of npn13G2 with rsil loads of 300 ohm. Every stage has a switching pair and a cross-coupled pair on the same loads. Each pair has its own tail, ten copies of a line unit from vtoi: the switching tail on tsw and the cross-coupled tail on tcc. The two tails always add up to ten ib_ring units (1 mA at tt, proportional to 1/R_rsil), so the single-ended swing stays between about 150 and 260 mV at every band and corner, and vctrl only moves the share between the pairs. A larger cross-coupled share slows the stage, so a rising vctrl, which lowers that share, raises the frequency. Stage 1 inverts. ringp/ringn are the stage 4 outputs and tapp/tapn the stage 2 outputs.

Each tail copy sits under an npn cascode biased at vcc - vbe (node kb), which holds every Vce under 1.3 V at all three corners.

| port | direction | meaning |
|---|---|---|
| tsw, tcc | in | npn base lines from vtoi (unit: npn13G2 Nx=1 over a 2 kohm rppd, w=1 um, l=7.5 um) |
| band4..band0 | in | 1.2 V CMOS band code, 31 fastest |
| dly | in | delayed reference; one sg13g2_inv_2 input |
| inj_en | in | 1.2 V CMOS, high enables the injection pulses |
| ib_inj | in | npn base line from bias |
| ringp, ringn | out | stage 4 outputs, to the spine |
| tapp, tapn | out | stage 2 outputs, to cmlbuf |
| vdd, vcc, vss | supply | |

## Bands

The 5-bit band code switches cap_cmim units on every ring node. band4..band3 select one of four segments of eight codes. Three coarse units are thermometer-coded by the segment and each multiplies the load by about 1.052^8. Within a segment three binary fine units, scaled to that segment's load, give steps of 4% to 5.5%. Each unit is a pair of capacitors from ringp-type and ringn-type nodes to the two sides of one sg13_lv_nmos switch, and both sides of every switch have a bleed of about 30 kohm (rhigh, w = 0.5 um, l = 10 um) to vss so that no plate floats while vcc ramps. The switches have 1 um of width per 16 fF of unit, and at least 0.38 um. The decoder is 19 kit cells shared by the four stages.

## Control

vtoi turns vctrl into the ratio of two currents. xm3 and xm4 are lv nmos transconductors with 13.5 kohm rppd degeneration; xm3 adds its current to a 60 uA side and xm4, through an lv pmos mirror, takes the same current from a 40 uA side. The two sides pull on the emitters of two npn diodes from vcc, which turns the current ratio into a voltage difference. That difference splits one copied ib_ring unit between xq3 and xq4, and hv pmos mirrors feed the two shares into the tsw and tcc line units. The ratio of the lines is therefore set by vctrl alone, and their sum by ib_ring. hv nmos cascodes with their gates at 0.53 vcc sit above every lv drain.

| vctrl (V) | cross-coupled share, tt | slow | fast |
|---|---|---|---|
| 0.35 | 35% | 34% | 35% |
| 0.60 | 23% | 24% | 22% |
| vdd - 0.35 | 10% | 15% | 3% |

## Injection

A pulse of about 53 ps at tt is made on each rising edge of dly (an sg13g2_inv_2, five inverter delays and an sg13g2_nand3_1 gated by inj_en, then a driver chain). It switches twenty ib_inj units (2 mA at tt) through an lv nmos in their common emitter path. Their collector current reaches the stage 1 cross-coupled tail through an npn cascode.

## Spine

spine is one npn pair (Nx=2, m=2) with 125 ohm rsil loads and 24 ib_cml units (2.4 mA at tt) under an npn cascode. It drives the spine load of a 100 fF, 50 ohm, 100 fF pi on each side into a spine buffer input.

## Results

Ring bench (benches/ring.sp), schematic with the floorplan's wire loads (doc/notes/ring-wire-loads.md), runs/ring.tt.txt, runs/ring.slow.txt and runs/ring.fast.txt. f_low is band 0 at vctrl = 0.35 V and f_high band 31 at vdd - 0.35 V; k is ln(f_high/f_low) of a band over the control range, divided by its width.

| figure | tt | slow | fast |
|---|---|---|---|
| f_low (GHz) | 1.122 | 0.735 | 1.723 |
| f_high (GHz) | 7.457 | 5.013 | 10.673 |
| smallest overlap of adjacent bands (%) | 48.3 | 44.6 | 46.8 |
| k over the measured bands (/V) | 0.87 to 0.97 | 0.93 to 1.10 | 0.75 to 0.85 |
| smallest single-ended swing (mV) | 197 | 154 | 223 |
| largest npn Vce (V) | 1.20 | 1.29 | 1.08 |
| largest base-collector forward bias (V) | 0.29 | 0.27 | 0.30 |

k runs from 0.75 /V (fast, band 31) to 1.10 /V (slow, band 0) over the bands and corners, a ratio of 1.46. The ring bench runs took 72 s of CPU at tt, 102 s at slow and 130 s at fast (155 s, 194 s and 201 s with the sparse solver and longer high-end runs). The tuning curves of these runs are drawn in doc/ring-tuning.png by benches/plot_ring.py (matplotlib, outside CI), as straight lines through the two measured ends of each band.

Adjacent bands are 4.0% (code 30 to 31, at the high end of vctrl) to 6.5% (code 6 to 7) apart at tt. Band 22 now runs from 3.31 to 5.33 GHz at tt.

The figures from here on come from the ilro before the wire-load change (3 fF a node, rppd bleeds, switches of 1 um per 12 fF). Band 22 then gave 4.0 GHz near vdd/2 at tt:

| vctrl (V) | f (GHz) | tsw (V) | tcc (V) |
|---|---|---|---|
| 0.350 | 3.171 | 0.907 | 0.828 |
| 0.475 | 3.597 | 0.920 | 0.812 |
| 0.600 | 4.064 | 0.935 | 0.793 |
| 0.725 | 4.553 | 0.949 | 0.771 |
| 0.850 | 5.034 | 0.963 | 0.746 |

At 4.06 GHz (tt) ilro draws 4.04 mA from vcc, spine 2.48 mA from vcc, and vtoi 0.33 mA from vcc and 0.04 mA from vdd. The spine gives 520 mVppd at its outputs (the driver side of the pi) at 4.06 GHz, and 475 to 560 mVppd over band 22.

The injection phase response was taken from one transient of 16 pulses at stepped timing near 4.0 GHz. The pull is the delay a pulse adds to the ring, and the locking range follows its half-range, (max - min)/2.

| corner | band, vctrl | pulse width (ps) | pull (ps) | half-range (ps) |
|---|---|---|---|---|
| tt | 22, 0.584 V | 53 | 8.6 to 36.5 | 13.9 |
| slow | 30, 0.66 V | 69 | 15.7 to 36.8 | 10.5 (four phases sampled) |
| fast | 14, 0.56 V | 29 | 3.2 to 22.0 | 9.4 |

A locking range of 0.25% at N = 32 needs a half-range of 20 ps, so this cut reaches about 0.12% to 0.17%.
