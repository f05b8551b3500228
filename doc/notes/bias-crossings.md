# Bias at the crossings of the ranges

The unit current of the bias cell is vt over the rsil replica, so I_u times R_rsil should equal the tap voltage vt, which the cell holds at 0.25 V within 10% (row bias_tail_product). At the three corners of the specification it lies between 0.247 and 0.252 V. The crossings of the ranges break it at both ends.

| crossing | ib_r_rsil_v | ib_cp_ua | startup_ns |
|---|---|---|---|
| ss, -40 C, vdd 1.14 V, vcc 2.375 V, wcs passives | 0.200 (missed) | 11.8 | 45.2 |
| ff, 125 C, vdd 1.14 V, vcc 2.375 V, bcs passives | 0.280 (missed) | 43.2 | 13.8 |
| ss, 125 C, vdd 1.14 V, vcc 2.375 V, bcs passives | 0.252 | 30.2 | 21.4 |
| ff, -40 C, vdd 1.26 V, vcc 2.625 V, wcs passives | 0.251 | 23.0 | 20.3 |

Bias bench on the schematic, runs/crossing.txt.

## Slow and cold

An operating point of the bias bench at the slow and cold crossing gave 52 mV on the source resistor of the beta multiplier (ns), against 65 to 95 mV at the three corners, so the core current is lowest there, and every current mirrored from pb falls with it (ib_cp 11.8 uA against 25 uA). The tap diode's vbe is 0.662 V at -40 C, where the fast corner, also at -40 C, has 0.805 V. This points to a diode current far below its design value: XMQ's current falls with pb, and the diode shares it with the rppd divider, which still draws vbe over its resistance. vt falls to 0.206 V. The diode and divider currents were not printed.

## Fast and hot

At ff, 125 C and low supplies the tap vt is 0.259 V, 4% high, but the unit current (100.6 uA) is 8% above vt over the replica's 2786 ohm, so the product reaches 0.280 V. The replica loop or its vcc mirror, at 2.375 V, is the likely place to look. This case has not been analysed further.

The pump current ib_cp, which comes from the same core and is not trimmed against rsil, spans 11.8 to 43.2 uA over the crossings, against 25.0 to 27.9 uA at the three corners, which moves the fallback loop's crossover by the same factor.

Neither case is mended yet. Both are kept as rows (bias_tail_product_slow_cold at the slow corner with the temperature at -40 C, bias_tail_product_fast_hot at the fast corner at 125 C and low supplies), which fail until the cell is mended. A fix must keep the tap diode's current at the slow and cold crossing, for example with a larger divider resistance and a smaller PTAT injection, and the replica's tracking at the fast and hot one, and it will move the unit current that the ring, divider and loop benches use. Both rows run the bias bench once more in CI, about 30 s each.
