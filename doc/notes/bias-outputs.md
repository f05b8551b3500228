# Bias outputs

The bias cell holds an lv MOS beta multiplier of 5.5 uA with a 12 kohm rppd (k = 4, weak inversion), a temperature-flat tap vt of 0.25 V, and an amplifier that forces vt across an rsil replica of 2.48 kohm. The replica current is the unit current I_u, mirrored from vcc by hv pmos devices. vt is 0.24 of an npn13G2 base-emitter voltage plus a PTAT share of the beta-multiplier current, both set by rppd ratios, so I_u times R_rsil holds within 1% over the corners. An hv nmos cascode keeps vcc off the lv replica transistor.

Each npn line is driven by its own diode-connected npn13G2 (Nx=1) over a 1 kohm rppd (w=1e-6, l=3.62e-6), with an lv nmos follower that supplies the base current of the copies. A block copies the unit with an npn13G2 Nx=1 on the line and its own rppd of that geometry in the emitter. A step of 100 uA of extra current drawn from a line loaded by 200 units dips the line by 41 to 47 mV over the corners without overshoot, and at tt the line recovers to within 1 mV in about 20 ns.

| port | kind | tt | slow | fast | tracks |
|---|---|---|---|---|---|
| ib_ring, ib_cml, ib_inj | npn base line | 0.890 V, 100.1 uA a unit | 0.761 V, 68.0 uA | 0.988 V, 146.0 uA | 1/R_rsil |
| ib_vtoi | current out of the cell | 50.2 uA | 34.0 uA | 73.4 uA | 1/R_rsil |
| ib_cp | current out of the cell | 24.9 uA | 28.3 uA | 23.8 uA | beta multiplier (PTAT over rppd) |
| en | 1.2 V CMOS input | high enables | | | |

The unit copies in the check had their collectors at 1.6 V. ib_vtoi and ib_cp were terminated in diode-connected sg13_lv_nmos devices (w=5 um and 2.5 um, l=1 um). With en low the cell draws under 4 uA, and a unit copy carries under 0.4 uA at slow.

The cell starts in 110 to 270 ns after en rises with the supplies up, and by the end of a 1 us ramp when en follows vdd. Over a ramp with vcc up 1 us before vdd, the largest voltage on an lv device is 1.42 V at tt and 1.49 V at fast (the start-up node st at the rise of en), and the largest npn13G2 Vce is 1.18 V. The cell draws 186 uA from vdd and 449 uA from vcc at tt (1.35 mW).
