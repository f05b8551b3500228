# Charge left on the switched source nodes

The pump switches each current source off at its source terminal, so no current flows between edges. After turn-off the source node (sp or sn) keeps discharging through the source device into vctrl until the device is deep in weak inversion. With the first sizes the PMOS node gave up about 1.1 fC more than the NMOS node took, and the zero-charge offset at vctrl = vdd/2 was -75 ps.

Because both devices run at the same gm/id, their nodes swing by about the same voltage (the overdrive plus the few thermal voltages of the weak-inversion tail), so the charge follows the node capacitance. A cmim of about 8 fF (xccomp, 2.3 um square) on the NMOS node makes the two charges equal. Its size was set from the zero-charge offset at tt. Leaving it out (the planted fault pump_no_compensation) raises phase_error_ps at tt from 15.2 ps to 60.0 ps.
