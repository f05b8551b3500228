# Bias replica transistor in triode

The first bias check at tt gave a unit current of 113 uA with the replica node vr 35 mV below the tap vt. The hv nmos cascode xmk, 16 um wide with its gate on vdd, needed about 0.9 V of gate-source voltage at 100 uA because of its body effect, so it left only 23 mV across the lv replica transistor xmf, which fell into triode and railed the amplifier.

The cascode was widened to 100 um (gm/id 17) and the tap was lowered from 0.3 V to 0.25 V, with the rsil replica shortened to match. xmf now has 0.17 V to 0.24 V of drain-source voltage over the three corners.
