.subckt pump up dn tup tdn hold preset ib_cp vctrl vint vlo vhi vdd vss

* switch drive, off under hold or preset
xen en hold preset vdd vss sg13g2_nor2_1
xupg upg_n up en vdd vss sg13g2_nand2_1
xdng dng dn en vdd vss sg13g2_and2_1
xtupg tupg_n tup en vdd vss sg13g2_nand2_1
xtdng tdng tdn en vdd vss sg13g2_and2_1
cw1 upg_n vss 2f
cw2 dng vss 2f

* bias mirror from ib_cp, with always-on copies of the switches
xmnref ib_cp ib_cp nref vss sg13_lv_nmos w=3u l=0.5u ng=1 m=1 $ gm/id 10.5 at 8.3 ua/um, l=0.5u, table lv_nmos
xmnrsw nref vdd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 $ copy of the sink switch
xmnm2 vbp ib_cp nm2 vss sg13_lv_nmos w=3u l=0.5u ng=1 m=1 $ same as xmnref
xmnm2sw nm2 vdd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 $ copy of the sink switch
xmpref vbp vbp pref vdd sg13_lv_pmos w=6u l=0.26u ng=1 m=1 $ gm/id 10.4 at 4.2 ua/um, l=0.26u, table lv_pmos
xmprsw pref vss vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 $ copy of the source switch
xcbn ib_cp vss cap_cmim w=20e-6 l=20e-6 $ 600 fF holds the sink gate while sn swings
xcbp vdd vbp cap_cmim w=20e-6 l=20e-6 $ 600 fF holds the source gate while sp swings

* main pump, sources switched off at their own source terminals
* the nmos w/l is the pmos w/l divided by the mobility ratio of 4, so both run at the same gm/id and their source nodes swing alike
xmpsw sp upg_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 $ 12 mV drop at 25 ua, table lv_pmos l=0.13u
xmpsrc vctrl vbp sp vdd sg13_lv_pmos w=6u l=0.26u ng=1 m=1 $ saturated down to 0.3 V across it, gm/gds 47
xmnsrc vctrl ib_cp sn vss sg13_lv_nmos w=3u l=0.5u ng=1 m=1 $ w/l 6 against the pmos 23, gm/gds 26
xmnsw sn dng vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 $ pmos switch width over the mobility ratio

* compensating capacitor
* after turn-off the pmos source node gives up more charge than the smaller nmos node takes.
* This cmim makes the two charges equal. Its value centres the zero-charge offsets of the
* 20 mismatch samples at tt (doc/notes/pump-design.md).
xccomp sn vss cap_cmim w=2.5e-6 l=2.5e-6 $ about 9.5 fF

* tracking pair into vint, half of the main pair
* with the detector's 250 ps tracking pulse this gives about 4 fC a pulse at tt
xmptsw tsp tupg_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 $ half of xmpsw
xmptsrc vint vbp tsp vdd sg13_lv_pmos w=3u l=0.26u ng=1 m=1 $ half of xmpsrc, 12.5 ua
xmntsrc vint ib_cp tsn vss sg13_lv_nmos w=1.5u l=0.5u ng=1 m=1 $ half of xmnsrc, 12.5 ua
xmntsw tsn tdng vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1 m=1 $ half of xmnsw
xtccomp tsn vss cap_cmim w=1.6e-6 l=1.6e-6 $ about 4 fF

* preset divider to vdd/2, powered only while preset is high
xprsn preset_n preset vdd vss sg13g2_inv_1
xmpps ptop preset_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xrps1 ptop pmid vss rhigh w=1e-6 l=14e-6 $ about 20 kohm, 10 kohm source for the 1.6 us settling of C1
xrps2 pmid pbot vss rhigh w=1e-6 l=14e-6
xmnps pbot preset vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xmntg vctrl preset pmid vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xmptg vctrl preset_n pmid vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1

* window references at 0.29 and 0.71 of vdd
xrref1 vdd vrefh vss rhigh w=0.5e-6 l=7e-6
xrref2 vrefh vrefl vss rhigh w=0.5e-6 l=10e-6
xrref3 vrefl vss vss rhigh w=0.5e-6 l=7e-6

* vlo comparator, pmos pair for the low common mode
xmplt ltail vbp vdd vdd sg13_lv_pmos w=0.6u l=0.26u ng=1 m=1 $ 2.5 ua, one tenth of xmpref
xmpl1 la vctrl ltail vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=1
xmpl2 lb vrefl ltail vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=1
xmnl1 la la vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
xmnl2 lb la vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
xlinv vlo lb vdd vss sg13g2_inv_1

* vhi comparator, nmos pair for the high common mode
xmnht htail ib_cp vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 m=1 $ 2.5 ua, one tenth of xmnref
xmnh1 ha vctrl htail vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1
xmnh2 hb vrefh htail vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1
xmph1 ha ha vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=1
xmph2 hb ha vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=1
xhinv hb_n hb vdd vss sg13g2_inv_1
xhbuf vhi hb_n vdd vss sg13g2_inv_1

.ends pump
