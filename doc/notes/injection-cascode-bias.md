# Injection cascode would not converge with its base at vcc

The first cut that pulses current into op1 stacked two npn cascodes over the injection units, the upper one with its base at vcc (directly, then through a 1 kohm rppd) so that neither device exceeded 1.6 V vce. With its base at vcc the upper cascode's base-collector junction is forward biased by the op1 swing while its emitter floats between pulses. The operating point at tt then failed outright, and with the 1 kohm base resistor it passed at tt but failed at slow and fast (timestep too small at the initial point). A 40 kohm bleed on the node between the units and the cascodes did not help.

The injection now uses a single cascode whose base (kv) sits 0.26 V below vcc at tt, taken from a 1:2 rppd divider (9.3 kohm and 18.5 kohm) between vcc and kb and decoupled by 0.6 pF to vcc. The junction no longer conducts, the operating point converges at every corner, and the largest vce in the path is 1.37 V at tt and 1.44 V at slow (runs/injlock.tt.txt and runs/injlock.slow.txt, schematic).
