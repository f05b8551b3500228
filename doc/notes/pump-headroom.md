# Pump source headroom at the top of the control range

The first pump used a 4 um by 0.5 um PMOS source. At vctrl = 0.85 V it had only 0.35 V across the switch and source, which was less than its saturation voltage, so the source current fell to 16.7 uA while the sink gave 26 uA. The zero-charge offset at that end reached 84 ps.

The PMOS source is now 6 um by 0.26 um, at 4.2 uA/um and a gm/id of about 10 (table lv_pmos). It stays saturated with 0.3 V across it at every corner, and its node capacitance is lower than that of the longer device. The NMOS sink is 3 um by 0.5 um, which is the PMOS W/L divided by the mobility ratio of 4, so the two devices run at the same gm/id.
