# Pulse lost before the injection switch

The first pulse generator (three inverter delays into an sg13g2_nand3_1 driving an sg13g2_inv_4 and a 20 um switch) produced a 17 mV pulse at the switch gate: the nand3 output could not fall within the three-gate window into that load.

The delay chain now has five inverters and the nand3 drives an sg13g2_inv_1, inv_2, inv_4 chain into the 40 um switch. In the ring the pulse at the switch gate is 53 ps wide at tt, 69 ps at slow and 29 ps at fast, with full swing at all three.
