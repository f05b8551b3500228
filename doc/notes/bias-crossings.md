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

## A redesign that is not in bias.sp yet

A redesign for both crossings and for a pump current that follows the filter's resistor was run on the bias and pump benches, and taken out again because the divider bench then missed at slow.

| device | change | reason |
|---|---|---|
| xrc, xrd | 206 / 62.2 um (from 103 / 30.85 um) | at ss and -40 C the divider took all of xmq's current and starved the tap diode |
| xmt | w = 3.7 um (from 7.4 um) | keeps the PTAT share of vt with the doubled divider |
| xmnc | w = 40 um (from 10 um) | xmn sat in triode at ss and -40 C and cut pb |
| xma3, xma4 | 4/2 um (from 2/2 um) | the amplifier's offset at ff and 125 C |
| xmg, xrp1, xrp2, xmcd, xmcp | new, in place of xmcp on pb | ib_cp is vt over two rppd units of the filter's zero-resistor geometry (w = 2 um, l = 38.4 um), so that I_cp times R_zero holds within 0.95 to 1.08 of typical |

The bias bench then gave 0.2286 V at slow and -40 C and 0.2715 V at fast, 125 C and low supplies (limits 0.225 to 0.275 V), ib_cp of 25.0, 21.2 and 30.2 uA at typical, slow and fast, and the pump bench found its operating point at slow and -40 C with `.options rshunt=1e12`. I_cp R_zero k then spread 1.34 to 1 over the corners and crossings with the ring's k of commit a7de68d, against 2.80 to 1 before. The unit current overshot its final value by 10.6 % at typical and 15.0 % at fast during the supply ramp, against 1.8 % and 3.6 % before.

With it, the divider bench at slow counted 48 input periods where N = 32 asks for 32, the first period after the code change, and gave 0 GHz (signoff sim of the divider bench at slow). The same bench with the bias cell of a7de68d and everything else unchanged counted 16, 32 and 63 and met its row. Moving the count's start from 17 ns to 30 ns stopped that run at 31.3 ns with a time step too small in the first divider cell. Both crossings stay pending until the cell and the divider bench's start are mended together. All figures come from the schematic.
