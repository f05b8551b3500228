# Injection into the switching tail is too weak

With ten ib_inj units (1 mA at tt) and a pulse of about 65 ps switched into the stage 1 switching-pair tail, the phase response at 4.0 GHz (band 22, vctrl = 0.6 V) ran from -6.5 ps to +2.2 ps, a half-range of 4.3 ps against the 20 ps that a locking range of 0.25% needs at N = 32.

The delay of an rsil-loaded CML stage is about 0.69 R C at any tail current, so extra switching current only changes the delay through the small change of the cross-coupled share. The cross-coupled share sets the delay directly (the steering depends on it), so the injection pulse was moved to the stage 1 cross-coupled tail (ec1). With 1 mA this gave a response from 4.3 ps to 14.5 ps, with 2 mA (20 units) 8.7 ps to 32.6 ps, and with 3 mA 8.9 ps to 34.2 ps.

Tail injection acts at both crossings, so the response repeats every half ring period and carries a mean delay (a shift of the centre frequency that the loop absorbs). The locking range follows the half-range, (max - min)/2, which saturates near 12 to 14 ps at tt as the current grows. ilro uses 20 units. With the final cells and the bias cell, 16 pulses at stepped timing at 4.0 GHz (band 22, vctrl = 0.584 V, tt) gave a response from 8.6 ps to 36.5 ps, a half-range of 13.9 ps (alpha about 0.7, 0.17% at N = 32). The specification's 0.25% is not met by this cut. A shorter pulse at the same charge is the next step, because the 53 ps pulse covers almost half of the 125 ps period of the response.

ilro now draws the pulse from the stage 1 output op1 instead of the tail (doc/notes/injection-attempts.md).
