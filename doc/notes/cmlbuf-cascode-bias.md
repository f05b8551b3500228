# cmlbuf cascode bases on vcc

The cascoded cmlbuf below is not in ip/cmlbuf.sp yet (doc/notes/npn-vce-rating.md).

## Failure

With the bases of the cmlbuf cascodes on vcc itself, the operating point of the ring bench failed at typical. Dynamic gmin stepping, true gmin stepping and source stepping all failed, and the transient stopped at its initial point with trouble in the bias cell's xqbg. The loop bench's open-loop ring deck (model/blocks.py, 100 ps runs at bands 0, 10, 16, 21, 26 and 31 and vctrl 0.35, 0.6 and 0.85 V) failed in all 18 cases at typical and fast and in none at slow. Without the cascodes the same 54 decks converged.

## Cause

The failure follows the impedance between vcc and the cascode bases, not the bias the bases settle at. Through about 30 ohm of rppd the 18 decks still failed at typical and passed at fast, and through 2 kohm, which moves the bases by about 1 mV, every deck converged at every corner. The operating point of these decks already needs dynamic gmin stepping without the cascodes, so it has little margin. With the bases held stiff by the supply, each cascode's base-collector junction is driven straight from vcc while the steps move the load nodes, which is the likely way the stepping is thrown off. This was not traced further inside ngspice.

## Fix

The bases take the line kc, fed from vcc through xrk1 (rhigh, about 10 kohm) with a 10 uA bleed through xrk2, which puts kc about 0.11 V under vcc at every corner. The 54 decks converged with xrk1 at 2, 3.7 and 6 um, and the ring bench of commit a7de68d found its operating point at tt, slow and fast. Every deck count above comes from a script on the branch of this change, on the schematic. The cascodes lower the npn vce of the pair from 1.75 V to 0.96 V at typical (doc/notes/npn-vce-rating.md).
