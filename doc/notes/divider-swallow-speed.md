# Divider: missed swallows at 10 GHz

## Failure

With one tail unit (100 uA) in the end-of-cycle gate and latches of every cell after the first, the chain counted 16 instead of 17, and 62 instead of 63, at a 10 GHz input at tt. N = 16 and N = 32 still counted right, because they use no swallow.

## Cause

The end-of-cycle gate and its two latches run at the input rate of their own cell, like the prescaler latches. Cell 1 is clocked at half the input frequency, and at 100 uA with 3 kohm loads its modulus latch did not settle within half of a 200 ps period, so the modulus pulse to cell 0 never rose.

## Fix

The end-of-cycle logic of cell 0 now takes three units and that of cell 1 two units (parameter `logic` of div23). N = 63 then counts right at 13 GHz at tt.
