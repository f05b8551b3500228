# Band-switch bleeds load the top band

The first band bank used switches of 1 um per 8 fF of unit and rppd bleeds of 20 kohm (w=0.5 um, l=40 um) on both plates of every switch. At code 31, with every switch open, the ring ran at 6.45 GHz at tt and vctrl = 0.85 V, and the slow corner then missed 4.0 GHz. Without the bleeds the same ring ran at 7.7 GHz.

Each open unit shows its switch junctions and the bleed's own capacitance (about 2 fF at each end) in series with the unit, and the bleed adds a shunt loss through the large units. Fifteen units a node added about 40 fF to a 27 fF stage.

The switches were narrowed to 1 um per 12 fF, which gave 7.2 GHz at tt and 4.13 GHz at slow. Shorter bleeds raise the frequency further but cost swing (20 kohm bleeds of 10 um length gave 8.75 GHz and 181 mV), so the 40 um rppd was kept.

The floorplan's wire loads (doc/notes/ring-wire-loads.md) took the slow corner's top band below 4.0 GHz with these units, so the bleeds became rhigh (w = 0.5 um, l = 10 um, about 30 kohm), which has a quarter of the rppd area for the resistance, and the switches 1 um per 16 fF. With the wire loads the slow top band rose from 3.98 GHz to 5.01 GHz (runs/ring.slow.txt, schematic), and the smallest swing stayed at 154 mV at slow.
