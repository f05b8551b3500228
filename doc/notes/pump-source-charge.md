# Charge left on the switched source nodes

The pump switches each current source off at its source terminal, so no current flows between edges. After turn-off the source node (sp or sn) keeps discharging through the source device into vctrl until the device is deep in weak inversion. With the first sizes the PMOS node gave up about 1.1 fC more than the NMOS node took, and the zero-charge offset at vctrl = vdd/2 was -75 ps.

Because both devices run at the same gm/id, their nodes swing by about the same voltage (the overdrive plus the few thermal voltages of the weak-inversion tail), so the charge follows the node capacitance. A cmim on the NMOS node (xccomp) makes the two charges equal. It was first set to about 8 fF (2.3 um square) from the zero-charge offset at tt, where leaving it out (the planted fault pump_no_compensation) raised phase_error_ps from 15.2 ps to 60.0 ps. It is now about 9.5 fF (2.5 um square), which centres the zero-charge offsets of the 20 mismatch samples at tt (pump-design.md).
