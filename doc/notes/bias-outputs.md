# Bias outputs

The bias cell holds an lv MOS beta multiplier of 13 uA with a 6 kohm rppd (k = 4, weak inversion), a temperature-flat tap vt of 0.25 V, and an amplifier that forces vt across an rsil replica of 2.48 kohm. The replica current is the unit current I_u, mirrored from vcc by hv pmos devices. vt is 0.23 of an npn13G2 base-emitter voltage plus a PTAT share of the beta-multiplier current, both set by rppd ratios, so I_u times R_rsil holds within 1% over the corners (0.2478 V at tt, 0.2510 V at slow and 0.2518 V at fast). An hv nmos cascode keeps vcc off the lv replica transistor. The heavy pmos mirrors are driven from a buffered copy of the core (node pb), which lets the core settle quickly. The start-up is described in bias-start-up.md.

Each npn line is driven by its own diode-connected npn13G2 (Nx=1) over a 1 kohm rppd (w=1e-6, l=3.62e-6), with an lv nmos follower that supplies the base current of the copies. A block copies the unit with an npn13G2 Nx=1 on the line and its own rppd of that geometry in the emitter. A step of 100 uA of extra current drawn from a line loaded by 201 units dips the line by 30 to 40 mV over the corners and leaves a static drop of 11 to 17 mV across the follower. The line recovers within about 5 ns with one undershoot of about 5 mV.

| port | kind | tt | slow | fast | tracks |
|---|---|---|---|---|---|
| ib_ring, ib_cml, ib_inj | npn base line | 0.890 V, 100.1 uA a unit | 0.761 V, 68.1 uA | 0.991 V, 148.8 uA | 1/R_rsil |
| ib_vtoi | current out of the cell | 50.5 uA | 34.2 uA | 75.3 uA | 1/R_rsil |
| ib_cp | current out of the cell | 25.0 uA | 25.6 uA | 27.9 uA | beta multiplier (PTAT over rppd) |
| en | 1.2 V CMOS input | high enables | | | |

The unit copies in the check had their collectors at 1.6 V. ib_vtoi and ib_cp were terminated in diode-connected sg13_lv_nmos devices (w=5 um and 2.5 um, l=1 um). With en low the cell draws under 3 uA, and a unit copy carries under 0.6 uA at slow.

From a 0.5 ns ramp of both supplies with `uic`, the unit current is within 2% of its final value after 16 ns at tt, 17 ns at slow and 13 ns at fast. With the supplies up, the cell starts 15 to 28 ns after en rises. With vcc up 1 us before vdd, the largest voltage on an lv device is 1.23 V at tt and 1.32 V at fast, and the largest npn13G2 Vce is 1.23 V over all the start-up cases. The cell draws 248 uA from vdd and 448 uA from vcc at tt (1.42 mW).
