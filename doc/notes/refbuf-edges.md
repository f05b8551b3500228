# Reference receiver edges

The first receiver was an sg13g2_inv_2 driving an sg13g2_inv_8. Loaded by three sg13g2_dfrbp_1 clock inputs, an sg13g2_inv_2 for the delay line and 30 fF of routing, it gave 10 to 90% edges of 55 ps at tt and 76 ps at slow. The 100 ps input edge passed almost unchanged through the first stage, which had a fanout of four.

The receiver is now a four-inverter taper (inv_2, inv_4, inv_8, inv_16) with a fanout of two a stage. Its edges are 32 ps at tt, 44 ps at slow and 24 ps at fast, and its delay is 137 to 188 ps.
