# Loop bench judge dropped the first injection

## Failure

With the delay correction applied, a ten-cycle run shifted the reference 2.6 ns earlier, so the first reference edge came at 17.4 ns. The judge kept only injections after 20 ns, counted 12 of 13 and stopped.

## Fix

The judge takes its window from the first edge of the shifted reference. The shift itself is now taken modulo one reference period, so the first edge never comes before the 20 ns that the bias cell needs to start. A whole reference period moves the injections onto the same ring edges, so the planned alignment of div and ref is unchanged.
