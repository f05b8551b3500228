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

benches/pump.sp holds three copies of refbuf, pfd, pump and filter, fed from one 125 MHz reference through 50 ohm. The filter of each copy starts at one vctrl value (0.35 V, vdd/2 and vdd - 0.35 V) and holds it within a few millivolts over the run. After one warm-up cycle, div is offset by -60, 0 and +60 ps from ref, one offset a cycle, and the offsets are measured at the pfd pins. The copy at 0.35 V takes the offsets in reverse order from a second div source. The charge of each cycle is read from the running integral of the current through a 0 V source in series with the pump output (pump-bench-charge.md). The zero-charge offset is interpolated between the middle cycle and the outer cycle on the other side of zero charge, and phase_error_ps is the largest magnitude of the three. The slopes of the charge against offset on each side of zero are printed as gain_min_ua and gain_max_ua, and the up and dn width at zero offset as reset_pulse_ps.

track then rises, and each copy gives one tracking pulse at the next reference edge into vint, sensed by a second 0 V source. The copy at 0.35 V has early set by its last offset of -60 ps and sinks, the other two source. track_down_fc (sink at vint = 0.35 V) and track_up_fc (source at vint = vdd - 0.35 V) are the charges where each device has the least headroom, as magnitudes that turn negative for a pulse of the wrong sign, and track_up_mid_fc is the source at vdd/2.

## Results

Pump bench on the schematic, `signoff sim signoff/jamclk.toml pump --corner C --samples 0 -j 1` (runs/pump.*.txt).

| figure | slow | tt | fast |
|---|---|---|---|
| zero-charge offset at vctrl = 0.35 V, ps | -6.2 | -13.9 | -23.6 |
| zero-charge offset at vctrl = vdd/2, ps | 10.7 | -1.8 | -10.0 |
| zero-charge offset at vctrl = vdd - 0.35 V, ps | 25.0 | 9.0 | -1.9 |
| phase_error_ps (limit 40) | 25.0 | 13.9 | 23.6 |
| up and dn overlap, ps | 200 | 146 | 102 |
| charge slope against offset, uA | 29.1 to 30.8 | 25.7 to 34.1 | 30.1 to 37.0 |
| tracking charge, fC (sink at 0.35 V, source at vdd - 0.35 V) | 5.52, 5.78 | 3.98, 4.47 | 3.39, 3.97 |
| CPU time, s | 40 | 42 | 51 |

The new bench read its charges more accurately than the earlier one, which used meas integ on fixed 20 ps steps and offsets of -60, -20, 20 and 60 ps (pump-bench-charge.md). With the earlier xccomp of 2.3 um square it put the offsets 1 to 7 ps lower than the earlier bench had (22.3 ps at tt, 29.6 ps at fast), about 1.7 ps of it from the larger tracking pair, and its 20 mismatch samples at tt reached -41.5 ps at vctrl = 0.35 V, over the 40 ps of phase_error_mismatch, with +25.0 ps on the other side. xccomp was then raised to 2.5 um square, which moved every offset by about +8 ps and centres the samples.

With `--samples 20 -j 1` at tt and the present xccomp, phase_error_ps ranged from 5.1 to 34.0 ps over the 20 fixed-seed mismatch samples, the worst at vctrl = vdd - 0.35 V (sample 17, +34.0 ps, with -23.6 ps at 0.35 V), and the tracking charge from 4.014 to 5.01 fC (source) and 3.459 to 4.268 fC (sink) (runs/pump.samples20.tt.txt).

The planted fault pump_no_compensation (xccomp left out) gives phase_error_ps = 72.7 ps at tt, applied with `patch -p1` to a copy of the working tree and run with the command of runs/pump.fault.tt.txt. The patch must remove the present xccomp line (2.5 um square), so its context was refreshed for that run.

DC currents of the cell with 25 uA into ib_cp and the switches held on:

| vctrl | up, tt | dn, tt | up, slow | dn, slow | up, fast | dn, fast |
|---|---|---|---|---|---|---|
| 0.35 V | 27.2 | 23.9 | 25.9 | 23.8 | 29.1 | 24.1 |
| vdd/2 | 26.2 | 25.9 | 25.2 | 25.4 | 27.8 | 26.6 |
| vdd - 0.35 V | 24.8 | 27.6 | 24.1 | 26.6 | 25.9 | 28.6 |

vlo switches at 0.365 V and vhi at 0.845 V at tt. The charge of the tracking pair a pulse is in pump-tracking-charge.md.

## Crossings

At the crossings of the ranges (runs/crossing.txt) the bench met phase_error and both tracking rows at ff, 125 C and low supplies, at ss with bcs passives and at ff with wcs passives. At ss, -40 C and low supplies its operating point did not converge (dynamic and true gmin stepping and source stepping failed, ending in NaN), with the earlier pump and detector as well. An operating point of one copy converged with `.options rshunt=1e12` or `gmin=1e-11`, and a private copy of the bench with `rshunt=1e12` (1 pA at 1 V, under 0.01 fC a cycle) gave a phase error of 24.3 ps and tracking charges of 2.54 fC (source) and 2.03 fC (sink) there, just above 2 fC because ib_cp falls to 11.8 uA at that crossing (bias-crossings.md). The committed bench has no rshunt, because its corner runs and the mismatch run were made without it.
