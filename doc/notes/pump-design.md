# Charge pump (pump)

The pump follows the charge-pump method of the RFID synthesizer dissertation abstract (chapter 2). Each current source is switched at its own source terminal, so it carries no current between edges, and no op-amp is used. The PMOS source (6 um by 0.26 um) and the NMOS sink (3 um by 0.5 um) run at the same gm/id of about 10 because the NMOS W/L is the PMOS W/L divided by the mobility ratio of 4. The NMOS switch is likewise a quarter of the PMOS switch width. At turn-off each source node keeps discharging through its device until it is deep in weak inversion, and a compensating cmim of about 9.5 fF on the NMOS node makes the charge that it takes equal to the charge that the PMOS node gives. Both sources mirror ib_cp, which is terminated in a diode-connected sg13_lv_nmos, through reference legs that contain always-on copies of the switches.

hold or preset forces both switch drives off, so the output is disconnected. preset also powers an rhigh divider (two resistors of about 20 kohm) and connects its midpoint to vctrl through a transmission gate. The tracking pair is half of the main pair and drives vint, the C1 node of the filter, directly from tup and tdn (pump-tracking-charge.md). Two comparators biased at 2.5 uA compare vctrl with references at 0.29 and 0.71 of vdd from an rhigh ladder, a PMOS pair for vlo and an NMOS pair for vhi.

| port | direction | meaning |
|---|---|---|
| up | in | source on, active high, from pfd |
| dn | in | sink on, active high, from pfd |
| tup | in | tracking source on, into vint |
| tdn | in | tracking sink on, from vint |
| hold | in | high: both pairs off, vctrl holds |
| preset | in | high: both pairs off, vctrl driven to vdd/2 |
| ib_cp | in | 25 uA from the bias cell, into the pump |
| vctrl | out | pump output, the filter's vctrl node |
| vint | out | tracking output, the filter's C1 node |
| vlo | out | high when vctrl is below about 0.35 V |
| vhi | out | high when vctrl is above about vdd - 0.35 V |
| vdd, vss | supply | 1.2 V and ground |

## Pump bench

benches/pump.sp holds three copies of refbuf, pfd, pump and filter, fed from one 125 MHz reference through 50 ohm. ref and div carry their top-level loads: ref the delay line at code 512, with the pulser's sg13g2_inv_2 and 10 fF on dly, and 20 fF of wire, div the div4 flop and 20 fF of wire. div is driven from a 60 ps edge through cml2cmos's output cells, sg13g2_inv_1 into sg13g2_inv_4 (pfd-div-edge.md). The filter of each copy starts at one vctrl value (0.35 V, vdd/2 and vdd - 0.35 V) and holds it within a few millivolts over the run. After one warm-up cycle, div is offset by -60, 0 and +60 ps from ref, one offset a cycle, and the offsets are measured at the pfd pins. The copy at 0.35 V takes the offsets in reverse order from a second div source. The charge of each cycle is read from the running integral of the current through a 0 V source in series with the pump output (pump-bench-charge.md). The zero-charge offset is interpolated between the middle cycle and the outer cycle on the other side of zero charge, and phase_error_ps is the largest magnitude of the three. The slopes of the charge against offset on each side of zero are printed as gain_min_ua and gain_max_ua, and the up and dn width at zero offset as reset_pulse_ps.

track then rises, and each copy gives one tracking pulse at the next reference edge into vint, sensed by a second 0 V source. The copy at 0.35 V has early set by its last offset of -60 ps and sinks, the other two source. track_down_fc (sink at vint = 0.35 V) and track_up_fc (source at vint = vdd - 0.35 V) are the charges where each device has the least headroom, as magnitudes that turn negative for a pulse of the wrong sign, and track_up_mid_fc is the source at vdd/2.

## Results

Pump bench on the schematic, `signoff sim signoff/jamclk.toml pump --corner C --samples 0 -j 1` (runs/pump.*.txt), and at slow with `--at temp=-40` (ss, -40 C and low supplies).

| figure | slow | slow, -40 C | tt | fast |
|---|---|---|---|---|
| zero-charge offset at vctrl = 0.35 V, ps | -7.5 | -29.7 | -15.8 | -25.9 |
| zero-charge offset at vctrl = vdd/2, ps | 9.9 | -8.2 | -4.4 | -15.4 |
| zero-charge offset at vctrl = vdd - 0.35 V, ps | 26.0 | 12.7 | 6.7 | -6.9 |
| up and dn overlap, ps | 200 | 203 | 150 | 107 |
| charge slope against offset, uA | 26.7 to 32.0 | 10.9 to 14.8 | 27.6 to 30.6 | 30.2 to 34.4 |
| phase_error_ps (limit 40) | 26.0 | 29.7 | 15.8 | 25.9 |
| tracking charge, fC (sink at 0.35 V, source at vdd - 0.35 V) | 5.54, 5.74 | 2.04, 2.53 | 3.98, 4.48 | 3.42, 4.06 |

The bench runs with `.options rshunt=1e12`, without which gmin stepping ends in a NaN at ss, -40 C and low supplies. At that crossing ib_cp falls to 11.8 uA (bias-crossings.md), so the tracking charges sit just above 2 fC.

With `--samples 20` at tt, phase_error_ps ranged from 3.1 to 30.6 ps over the 20 fixed-seed mismatch samples, the worst at vctrl = vdd/2 (sample 6, -30.6 ps), and the tracking charge from 4.18 to 5.05 fC (source) and 3.50 to 4.29 fC (sink) (runs/pump.samples20.tt.txt).

The planted fault pump_no_compensation (xccomp left out) gives phase_error_ps = 77.0 ps at tt, applied with `patch -p1` to a copy of the working tree and run with the command of runs/pump.fault.tt.txt.

DC currents of the cell with 25 uA into ib_cp and the switches held on:

| vctrl | up, tt | dn, tt | up, slow | dn, slow | up, fast | dn, fast |
|---|---|---|---|---|---|---|
| 0.35 V | 27.2 | 23.9 | 25.9 | 23.8 | 29.1 | 24.1 |
| vdd/2 | 26.2 | 25.9 | 25.2 | 25.4 | 27.8 | 26.6 |
| vdd - 0.35 V | 24.8 | 27.6 | 24.1 | 26.6 | 25.9 | 28.6 |

vlo switches at 0.365 V and vhi at 0.845 V at tt. The charge of the tracking pair a pulse is in pump-tracking-charge.md.

## Crossings

At the crossings of the ranges (runs/crossing.txt) the earlier bench, with div from an sg13g2_buf_2 and neither net loaded as in the top level, met phase_error and both tracking rows at ff, 125 C and low supplies, at ss with bcs passives and at ff with wcs passives. At ss, -40 C and low supplies, which is the slow corner at -40 C, the present bench meets phase_error_slow_cold with 29.7 ps, as in the Results table.
