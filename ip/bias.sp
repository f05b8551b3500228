* jamclk bias: rppd beta multiplier, temperature-flat tap and rsil replica
*
* Every npn line is the base of a diode-connected npn13G2 (Nx=1) over a 1 kohm
* rppd emitter resistor, XRE* below: rppd w=1e-6 l=3.62e-6. A block copies the
* unit current with its own npn13G2 Nx=1 and the same rppd on the line.

.subckt bias en ib_vtoi ib_cp ib_cml ib_ring ib_inj vdd vcc vss

* enable
XIEN enb en vdd vss sg13g2_inv_1

* beta multiplier, 5 uA
XM1 ng ng vss vss sg13_lv_nmos w=10u l=1u ng=1 m=1 $ gm/id 21 at l=1u, table lv_nmos
XM2 pg ng ns vss sg13_lv_nmos w=10u l=1u ng=1 m=4 $ k = 4 units of xm1, gm/id 28
XRS ns vss vss rppd w=1e-6 l=46e-6 $ 12 kohm sets 5 uA with the k = 4 offset
XM3 ng pg vdd vdd sg13_lv_pmos w=16u l=1u ng=1 m=1 $ gm/id 16 at l=1u, table lv_pmos
XM4 pg pg vdd vdd sg13_lv_pmos w=16u l=1u ng=1 m=1 $ matches xm3
XMEP pg en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 $ off switch
XMEN ng enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 $ off switch

* start-up
XMS1 st enb vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1 m=1 $ weak pull-up, well under xms2
XMS2 st ng vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=1 $ gm/id 26 at 0.6 uA, l=0.5u, table lv_nmos
XMS3 pg st ng vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1 $ kick current
XMS4 st enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 $ off switch

* pump current, 25 uA
XMCP ib_cp pg vdd vdd sg13_lv_pmos w=7.5u l=1u ng=1 m=9 $ 25 uA from 5.5 uA in xm4

* temperature-flat tap vt
XMQ vbe pg vdd vdd sg13_lv_pmos w=16u l=1u ng=1 m=5 $ 25 uA into the diode and the divider
XQBG vbe vbe vss vss npn13G2 Nx=1 $ about 10 uA, table npn13g2
XRC vbe vt vss rppd w=1e-6 l=103e-6 $ divider top, tap at 0.24 vbe
XRD vt vss vss rppd w=1e-6 l=33.5e-6 $ divider bottom
XMT vt pg vdd vdd sg13_lv_pmos w=16u l=1u ng=1 m=2 $ 10 uA ptat share into the tap

* rsil replica amplifier
XMA0 tail pg vdd vdd sg13_lv_pmos w=16u l=1u ng=1 m=2 $ 10 uA tail
XMA1 na vt tail vdd sg13_lv_pmos w=8u l=1u ng=1 m=1 $ gm/id 13 at l=1u, table lv_pmos
XMA2 gf vr tail vdd sg13_lv_pmos w=8u l=1u ng=1 m=1 $ matches xma1
XMA3 na na vss vss sg13_lv_nmos w=4u l=4u ng=1 m=1 $ gm/id 10, long for gain to keep the offset low, table lv_nmos
XMA4 gf na vss vss sg13_lv_nmos w=4u l=4u ng=1 m=1 $ matches xma3
XMAO gf enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 $ off switch
XCA gf vss cap_cmim w=20e-6 l=20e-6 $ 0.6 pF dominant pole

* rsil replica, 100 uA = vt / r_rsil
XMF fd gf vr vss sg13_lv_nmos w=40u l=0.5u ng=1 m=1 $ gm/id 16 at l=0.5u, table lv_nmos
XRF vr vss vss rsil w=0.5e-6 l=182.6e-6 $ 2.48 kohm, 100 uA at tt
XMK pd vdd fd vss sg13_hv_nmos w=100u l=0.45u ng=1 m=1 $ cascode from vcc, wide for headroom on xmf, gm/id 17, table hv_nmos

* vcc mirror
XP0 pd pd vcc vcc sg13_hv_pmos w=15u l=0.9u ng=1 m=4 $ gm/id 6 at l=0.9u, table hv_pmos
XPV ib_vtoi pd vcc vcc sg13_hv_pmos w=15u l=0.9u ng=1 m=2 $ 50 uA
XPR xr pd vcc vcc sg13_hv_pmos w=15u l=0.9u ng=1 m=4 $ 100 uA
XPC xc pd vcc vcc sg13_hv_pmos w=15u l=0.9u ng=1 m=4 $ 100 uA
XPI xi pd vcc vcc sg13_hv_pmos w=15u l=0.9u ng=1 m=4 $ 100 uA

* ring line
XQRR xr ib_ring er vss npn13G2 Nx=1 $ unit reference, table npn13g2
XRER er vss vss rppd w=1e-6 l=3.62e-6 $ 1 kohm
XMHR vdd xr ib_ring vss sg13_lv_nmos w=40u l=0.5u ng=1 m=1 $ follower, gm/id 23 at l=0.5u, table lv_nmos
XMLR ib_ring ng vss vss sg13_lv_nmos w=10u l=1u ng=1 m=4 $ 33 uA follower bias at 0.9 v
XQKR xr xr vdd vss npn13G2 Nx=1 $ clamp while vdd is down
XCR xr vss cap_cmim w=40e-6 l=40e-6 $ 2.4 pF dominant pole

* cml line
XQRC xc ib_cml ec vss npn13G2 Nx=1 $ unit reference, table npn13g2
XREC ec vss vss rppd w=1e-6 l=3.62e-6 $ 1 kohm
XMHC vdd xc ib_cml vss sg13_lv_nmos w=40u l=0.5u ng=1 m=1 $ follower, gm/id 23 at l=0.5u, table lv_nmos
XMLC ib_cml ng vss vss sg13_lv_nmos w=10u l=1u ng=1 m=4 $ 33 uA follower bias at 0.9 v
XQKC xc xc vdd vss npn13G2 Nx=1 $ clamp while vdd is down
XCC xc vss cap_cmim w=40e-6 l=40e-6 $ 2.4 pF dominant pole

* injection line
XQRI xi ib_inj ei vss npn13G2 Nx=1 $ unit reference, table npn13g2
XREI ei vss vss rppd w=1e-6 l=3.62e-6 $ 1 kohm
XMHI vdd xi ib_inj vss sg13_lv_nmos w=40u l=0.5u ng=1 m=1 $ follower, gm/id 23 at l=0.5u, table lv_nmos
XMLI ib_inj ng vss vss sg13_lv_nmos w=10u l=1u ng=1 m=4 $ 33 uA follower bias at 0.9 v
XQKI xi xi vdd vss npn13G2 Nx=1 $ clamp while vdd is down
XCI xi vss cap_cmim w=40e-6 l=40e-6 $ 2.4 pF dominant pole

.ends bias
