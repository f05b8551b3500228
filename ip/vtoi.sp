.subckt vtoi vctrl ib_vtoi ib_ring tsw tcc vdd vcc vss
* tsw and tcc are npn base lines. One unit on a line is an npn13G2 (Nx=1) with a
* 2 kohm rppd (w=1u, l=7.5u) in its emitter. A tsw unit and a tcc unit together
* carry one ib_ring unit (100 uA at tt), split by vctrl: tcc takes about 35% at
* vctrl = 0.35 V and 10% at vdd - 0.35 V. ib_ring is copied once below.

* ib_vtoi mirror, 5 uA a finger, l=1u for matching and flicker noise
xm0 ib_vtoi ib_vtoi vss vss sg13_lv_nmos w=1u l=1u ng=1 m=10
xm1 na ib_vtoi vss vss sg13_lv_nmos w=1u l=1u ng=1 m=8
xm2 nb ib_vtoi vss vss sg13_lv_nmos w=1u l=1u ng=1 m=12

* control transconductors, 13.5 kohm degeneration sets 0.5 /V of steering
* w/l = 20 keeps vgs near 0.3 V so that vctrl = 0.35 V still conducts
xm3 nb vctrl sa vss sg13_lv_nmos w=10u l=0.5u ng=2 m=1
xr3 sa vss vss rppd w=0.5e-6 l=26e-6
xm4 pd vctrl sb vss sg13_lv_nmos w=10u l=0.5u ng=2 m=1
xr4 sb vss vss rppd w=0.5e-6 l=26e-6

* xm4 current subtracted from the 40 uA of xm1, so the two sides sum to 100 uA
xm5 pd pd vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 m=1
xm6 na pd vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 m=1

* cascodes toward vcc; gate at 0.53 vcc holds every lv drain under 1 V
xr5 vcc cas vss rhigh w=0.5e-6 l=18e-6
xr6 cas vss vss rhigh w=0.5e-6 l=20e-6
xm7 xa cas na vss sg13_hv_nmos w=20u l=0.45u ng=4 m=1
xm8 xb cas nb vss sg13_hv_nmos w=20u l=0.45u ng=4 m=1

* current ratio to voltage difference
xq1 vcc vcc xa vss npn13G2 Nx=1
xq2 vcc vcc xb vss npn13G2 Nx=1

* one ib_ring unit split in the same ratio
xq3 pa xa qt vss npn13G2 Nx=1
xq4 pc xb qt vss npn13G2 Nx=1
xq5 qt ib_ring qe vss npn13G2 Nx=1
xr7 qe vss vss rppd w=1e-6 l=3.62e-6

* line units; wide hv pmos keeps vsg near 0.8 V and xq3, xq4 out of saturation
xm9 pa pa vcc vcc sg13_hv_pmos w=40u l=0.45u ng=8 m=1
xm10 tsw pa vcc vcc sg13_hv_pmos w=40u l=0.45u ng=8 m=1
xm11 pc pc vcc vcc sg13_hv_pmos w=40u l=0.45u ng=8 m=1
xm12 tcc pc vcc vcc sg13_hv_pmos w=40u l=0.45u ng=8 m=1
xq6 tsw tsw ew vss npn13G2 Nx=1
xr8 ew vss vss rppd w=1e-6 l=7.5e-6
xq7 tcc tcc ec vss npn13G2 Nx=1
xr9 ec vss vss rppd w=1e-6 l=7.5e-6
.ends vtoi
