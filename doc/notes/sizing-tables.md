# Sizing tables

The tables in sizing/tables are built by `python sizing/build.py` (make tables) from ngspice runs at the tt corner. The whole build takes about 40 s of one thread. Each file begins with a comment line naming the script and the conditions of its sweep.

| file | device and conditions | columns |
|---|---|---|
| lv_nmos.csv, lv_pmos.csv | sg13_lv_nmos and sg13_lv_pmos, w = 5 um, l = 0.13, 0.26, 0.5, 1 um, abs(vds) = 0.6 V | l_um, vgs_v, id_w_ua_um, gm_id_per_v, ft_ghz, gm_gds, vth_v |
| hv_nmos.csv, hv_pmos.csv | sg13_hv_nmos and sg13_hv_pmos, w = 5 um, l = 0.45, 0.9 um, abs(vds) = 1.2 V | same as above |
| npn13g2.csv | npn13G2 Nx = 1, 2, 4, vce = 1.0 V, vbe 0.60 to 1.00 V | nx, vbe_v, ic_ua, beta, ft_ghz, tau_ps |
| cml_stage.csv | npn13G2 Nx=1 pair at vcc = 2.5 V, rsil loads for 300 mV at 1 mA/um (0.5 um at least), ideal tail, fanout of one like stage | tail_ma, load_ff, rsil_w_um, rsil_l_um, delay_ps, swing_mv, edge_20_80_ps |

Voltages and currents of pmos devices are given as magnitudes. fT of the MOS devices is gm over 2 pi times the gate capacitance including overlaps. fT of the npn13G2 comes from h21 at 1 GHz, corrected by the low-frequency beta, so it is unreliable where fT is below about 1 GHz (ic under about 1 uA for Nx=1). The CML delay is the mean of the rising and falling differential crossing delays of the middle stage, with load_ff added on each of its outputs.

Note that the lv devices show a strong reverse short-channel effect: vth is 0.43 V at l = 0.13 um but 0.27 V at 0.5 um and 0.24 V at 1 um, so a longer device carries more current at the same vgs.
