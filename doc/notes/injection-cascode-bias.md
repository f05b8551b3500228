# Injection cascode would not converge with its base at vcc

The first cut that pulses current into op1 stacked two npn cascodes over the injection units, the upper one with its base at vcc (directly, then through a 1 kohm rppd) so that neither device exceeded 1.6 V vce. With its base at vcc the upper cascode's base-collector junction is forward biased by the op1 swing while its emitter floats between pulses. The operating point at tt then failed outright, and with the 1 kohm base resistor it passed at tt but failed at slow and fast (timestep too small at the initial point). A 40 kohm bleed on the node between the units and the cascodes did not help.

The injection now uses a single cascode whose base (kv) sits about 0.3 V below vcc, taken from a 10 kohm and 20 kohm rppd divider between vcc and kb and decoupled by 0.6 pF to vcc. The junction no longer conducts, the operating point converges at every corner, and the largest vce in the path is about 1.3 V.
