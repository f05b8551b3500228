# Tracking charge of the pump

In injection mode the loop holds the ring's frequency through the tracking pair of the pump, which puts one charge packet a reference cycle onto vint (the C1 node of the filter). The Loop section of the architecture sizes the packet at about 4 fC (I_cp/2 for 300 ps), which moves the frequency by about 1e-5 a pulse.

## Failure

In the settling run of the loop bench at typical, tracking moved vint by 0.004 uV a reference cycle against a detuning of 5e-4, where even 0.3 fC on the 160 pF of C1 would give about 2 uV (loop-settling-run.md). The pump bench, run with track high for one cycle, gave 0.002 to 0.006 aC a pulse at typical, so the pair delivered practically nothing.

## Cause

The tracking pulse of the detector is the nor2 of ref inverted and ref delayed by a kit delay cell. With sg13g2_dlygate4sd1_1 the delay was barely longer than the inverter and the nor2 rise, so the nor2 output was a runt of about 50 ps that peaked at 0.74 V, and the and3 cells that route it to tup and tdn never switched. The pair itself was also sized at a sixteenth of the main pair (1.6 uA), which with the planned 200 ps would have given 0.3 fC, an eighth of what the loop needs to follow a die warming by 5 K/ms.

## Fix

The pulse delay is now sg13g2_dlygate4sd3_1, which gives a pulse of about 300 ps at the nor2 and 250 ps at tup and tdn at typical. The tracking pair is half of the main pair (switches and sources at half width, same lengths) with a 4 fF cmim on its sink node, like the compensation of the main pair, so it carries 12.5 uA. The pump bench now prints the tracking charge of each sign, and the rows tracking_charge_up and tracking_charge_down hold it within 2 to 8 fC.

| figure, fC a pulse | tt | slow | fast |
|---|---|---|---|
| source at vint = vdd - 0.35 V (track_up_fc) | 4.47 | 5.78 | 3.97 |
| source at vint = vdd/2 (track_up_mid_fc) | 4.59 | 5.92 | 4.10 |
| sink at vint = 0.35 V (track_down_fc) | 3.98 | 5.52 | 3.39 |

Pump bench on the schematic, `signoff sim signoff/jamclk.toml pump --corner C --samples 0 -j 1` (runs/pump.*.txt). The settling run of the loop bench has not been rerun here with the new pair.
