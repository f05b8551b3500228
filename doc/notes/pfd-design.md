# Phase detector (pfd)

The detector is a tristate PFD of two sg13g2_dfrbp_1 flops with D tied high. The outputs are taken from Q_N and gated by nor3 cells. When both flops are set, kill (the nor of both Q_N, delayed by one loaded sg13g2_buf_1) cuts up and dn, and the flops are reset through RESET_B. The pump therefore sees an overlap of 109 to 187 ps over the corners, which avoids a dead zone. ref and div each pass through their own kit buffer for each use (detector, early/late arbiter, window arbiters, capture and tracking pulse), so the two inputs see the same cells and loads.

The early/late decision comes from a latch of two cross-coupled sg13g2_nand2_1 cells, each clocked on pin A, so the latch is symmetric and its offset comes from mismatch alone. The lock window uses two more such latches, comparing div with ref delayed by an rppd and cmim section and ref with div delayed by the same section. A delay cell of about 0.5 ns after ref clocks all three decisions into sg13g2_dfrbp_1 flops, so early and inwin are levels that change once per reference cycle.

While track is high, up and dn are held low. Each reference edge then gives a pulse of about 250 ps at tt (set by an sg13g2_dlygate4sd3_1), routed to tdn when early was set on the cycle before and to tup otherwise.

| port | direction | meaning |
|---|---|---|
| ref | in | buffered reference, 1.2 V CMOS |
| div | in | divided ring clock from cml2cmos, 1.2 V CMOS |
| track | in | high: detector pulses blocked, tracking pulses on tup and tdn |
| rst_n | in | low: all flops reset |
| up | out | source switch drive of the pump, active high |
| dn | out | sink switch drive of the pump, active high |
| tup | out | tracking source pulse, active high |
| tdn | out | tracking sink pulse, active high |
| early | out | high when div rose before ref on the last cycle |
| inwin | out | high when ref and div were within the lock window on the last cycle |
| vdd, vss | supply | 1.2 V and ground |

## Results

The detector alone, driven by 60 ps edges at tt, gave the figures below. The window edges lie between the offsets that were simulated on each side.

| figure | tt |
|---|---|
| early at -2 ps and +2 ps offset | high and low, so the flop offset is under 2 ps |
| inwin high from | -60 to +60 ps |
| inwin low from | -70 and +70 ps outward |
| window width | 120 to 140 ps (limit 105 to 195) |
| up and dn overlap at zero offset | 145 ps |

The window and early offset have not been simulated at slow or fast, nor with mismatch.
