# Charge pump (pump)

The pump follows the charge-pump method of the RFID synthesizer dissertation abstract (chapter 2). Each current source is switched at its own source terminal, so it carries no current between edges, and no op-amp is used. The PMOS source (6 um by 0.26 um) and the NMOS sink (3 um by 0.5 um) run at the same gm/id of about 10 because the NMOS W/L is the PMOS W/L divided by the mobility ratio of 4. The NMOS switch is likewise a quarter of the PMOS switch width. At turn-off each source node keeps discharging through its device until it is deep in weak inversion, and a compensating cmim of about 8 fF on the NMOS node makes the charge that it takes equal to the charge that the PMOS node gives. Both sources mirror ib_cp, which is terminated in a diode-connected sg13_lv_nmos, through reference legs that contain always-on copies of the switches.

hold or preset forces both switch drives off, so the output is disconnected. preset also powers an rhigh divider (two resistors of about 20 kohm) and connects its midpoint to vctrl through a transmission gate. The tracking pair is a sixteenth of the main pair and drives vint, the C1 node of the filter, directly from tup and tdn. Two comparators biased at 2.5 uA compare vctrl with references at 0.29 and 0.71 of vdd from an rhigh ladder, a PMOS pair for vlo and an NMOS pair for vhi.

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

benches/pump.sp holds three copies of refbuf, pfd, pump and filter, fed from one 125 MHz source pair through 50 ohm. The filter of each copy starts at one vctrl value (0.35 V, vdd/2 and vdd - 0.35 V) and holds it within a few millivolts over the run. After one warm-up cycle, div is offset by -60, -20, 20 and 60 ps from ref, one offset a cycle, and the offsets are measured at the pfd pins. The charge of each cycle is the integral of the current through a 0 V source in series with the pump output. The zero-charge offset is interpolated between the two offsets that bracket zero charge, and phase_error_ps is the largest magnitude of the three. The slopes of the charge against offset are printed as gain_min_ua and gain_max_ua.

## Results

Pump bench on the schematic, `signoff sim signoff/jamclk.toml pump --samples 0` at each corner.

| figure | slow | tt | fast |
|---|---|---|---|
| zero-charge offset at vctrl = 0.35 V, ps | -13.7 | -15.2 | -25.3 |
| zero-charge offset at vctrl = vdd/2, ps | 1.8 | -5.6 | -15.7 |
| zero-charge offset at vctrl = vdd - 0.35 V, ps | 14.9 | 3.6 | -7.8 |
| phase_error_ps (limit 40) | 14.9 | 15.2 | 25.3 |
| up and dn overlap, ps | 187 | 141 | 109 |
| charge slope against offset, uA | 32.2 to 34.8 | 29.8 to 32.8 | 26.4 to 33.0 |
| CPU time, s | 145 | 138 | 139 |

With `--samples 5 -j 1` at tt, phase_error_ps ranged from 13.7 to 27.9 ps over five mismatch samples. The offset at vctrl = vdd/2 had a spread (sigma) of 13.7 ps over those samples, so the 20-sample row is not yet shown to hold. The run with 20 samples has not been made.

The planted fault pump_no_compensation (xccomp left out) gives phase_error_ps = 60.0 ps at tt.

DC currents of the cell with 25 uA into ib_cp and the switches held on:

| vctrl | up, tt | dn, tt | up, slow | dn, slow | up, fast | dn, fast |
|---|---|---|---|---|---|---|
| 0.35 V | 27.2 | 23.9 | 25.9 | 23.8 | 29.1 | 24.1 |
| vdd/2 | 26.2 | 25.9 | 25.2 | 25.4 | 27.8 | 26.6 |
| vdd - 0.35 V | 24.8 | 27.6 | 24.1 | 26.6 | 25.9 | 28.6 |

The tracking pair gives 1.56 to 1.85 uA at tt. vlo switches at 0.365 V and vhi at 0.845 V at tt.
