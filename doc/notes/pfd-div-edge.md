# Slow div edge at the detector

## Failure

In the top level div is driven by cml2cmos's last cell and carries the detector's five input buffers, the div4 flop's clock and 20 fF of wire, while ref comes from refbuf's sg13g2_inv_16. The pump bench drove div from an sg13g2_buf_2 with none of that load and left the delay line and its wire off ref, so it read the static phase error low. With both nets loaded as in the top level and div from cml2cmos's sg13g2_inv_1 and sg13g2_inv_2, the bench gave:

| case | static phase error |
|---|---|
| tt | 32.4 ps |
| slow | 25.8 ps |
| fast | 35.0 ps |
| 20 mismatch samples at tt | 46.8 ps worst, 3 samples over 40 ps |
| ss, -40 C and low supplies | no operating point, and 52.4 ps with rshunt (below) |

The limit is 40 ps. The tt, slow, fast and mismatch runs are `signoff sim` of that bench without rshunt. The slow and cold figure is from the same bench with `.options rshunt=1e12` and the sg13g2_inv_2 (a copy of the tree, `signoff sim ... --corner slow --at temp=-40`).

## Cause

The detector's input buffers switch later on the slow div edge than its vdd/2 crossing at the pins shows. That moves the zero-charge offset by about 17 ps at tt (-32.4 ps against -15.8 ps at vctrl = 0.35 V after the fix), the same way as the pump's own offset at the bottom of the vctrl window, so the two add there.

## Fix

cml2cmos ends in an sg13g2_inv_4 in place of the sg13g2_inv_2. Its inv_1 then drives a fanout of about four. The bench now drives and loads both nets as the top level does, and a test checks that its two div cells are cml2cmos's. `.options rshunt=1e12` gives the bench an operating point at ss, -40 C and low supplies, where gmin stepping had ended in a NaN, and the row phase_error_slow_cold holds that crossing. The figures after the fix are in pump-design.md: 15.8, 26.0 and 25.9 ps at tt, slow and fast, 29.7 ps at ss, -40 C and low supplies, and 30.6 ps worst over the 20 mismatch samples. The converter's delay rose from 224, 317 and 164 ps to 246, 348 and 183 ps at tt, slow and fast, under the 400 ps that the architecture allows (runs/divider.*.txt).
