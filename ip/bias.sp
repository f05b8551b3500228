* jamclk bias: rppd beta multiplier, temperature-flat tap and rsil replica
*
* Every npn line is the base of a diode-connected npn13G2 (Nx=1) over a 1 kohm
* rppd emitter resistor, XRE* below: rppd w=1e-6 l=3.62e-6. A block copies the
* unit current with its own npn13G2 Nx=1 and the same rppd on the line.

.subckt bias en ib_vtoi ib_cp ib_cml ib_ring ib_inj vdd vcc vss

* enable
XIEN enb en vdd vss sg13g2_inv_1

* beta multiplier, 13 uA
* Short devices and a 13 uA core keep ng and pg light, so the core settles in a few ns.
XM1 ng ng vss vss sg13_lv_nmos w=5u l=0.5u ng=1 m=1 $ gm/id 16 at l=0.5u, table lv_nmos
XM2 pg ng ns vss sg13_lv_nmos w=5u l=0.5u ng=1 m=4 $ k = 4 units of xm1, gm/id 24
XRS ns vss vss rppd w=1e-6 l=46e-6 m=2 $ 6 kohm sets 13 uA with the k = 4 offset
XM3 ng pg vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 m=1 $ gm/id 12 at l=0.5u, table lv_pmos
XM4 pg pg vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 m=1 $ matches xm3
XMEP pg en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 $ off switch
XMEN ng enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 $ off switch

* start-up kick
XMS1 st enb vdd vdd sg13_lv_pmos w=0.15u l=4u ng=1 m=1 $ 1.4 uA pull-up, well under xms2
XMS2 st ng vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=1 $ sinks about 10 uA once the core runs, table lv_nmos
XMS3 pg st ng vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1 $ kick current
XMS4 st enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 $ off switch

* pre-charge
* The followers lift vbe and the line nodes to about vdd - vt and gf to about vbe - vt,
* all below their final voltages. xmpv still passes 3 uA into vbe at tt, which the
* divider trim includes.
XMPE vp enb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1 $ cuts the pre-charge while en is low
XMPV vp vp vbe vss sg13_lv_nmos w=1u l=1u ng=1 m=1 $ long, so its share of vbe stays small
XMPG vp vbe gf vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 $ off at the final gf, table lv_nmos
XMPR vp vp xr vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1 $ off above vdd - vt
XMPC vp vp xc vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1 $ off above vdd - vt
XMPI vp vp xi vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1 $ off above vdd - vt

* buffered pmos bias pb, 48 uA
* The heavy mirrors hang on pb and not on pg. The cascode holds xmn near the drain voltage of xm1.
XMN nc ng vss vss sg13_lv_nmos w=5u l=0.5u ng=1 m=4 $ 4 units of xm1, gm/id 16
XMNC pb pg nc vss sg13_lv_nmos w=10u l=0.13u ng=1 m=1 $ cascode, gm/id 16, table lv_nmos
XMB pb pb vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 m=8 $ 6 uA a unit, half the density of xm4, gm/id 16
XMBP pb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 $ off switch

* follower bias nf
XMFP nf pb vdd vdd sg13_lv_pmos w=2u l=0.25u ng=1 m=2 $ 5 uA, table lv_pmos
XMFN nf nf vss vss sg13_lv_nmos w=2.5u l=0.25u ng=1 m=1 $ gm/id 20, table lv_nmos
XMFO nf enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 $ off switch

* pump current, 25 uA
XMCP ib_cp pb vdd vdd sg13_lv_pmos w=3.4u l=0.5u ng=1 m=9 $ 25 uA from 6 uA a unit in xmb

* temperature-flat tap vt
XMQ vbe pb vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 m=5 $ 30 uA into the diode and the divider
XQBG vbe vbe vss vss npn13G2 Nx=1 $ about 15 uA, table npn13g2
XRC vbe vt vss rppd w=1e-6 l=103e-6 $ divider top, tap at 0.23 vbe
XRD vt vss vss rppd w=1e-6 l=30.85e-6 $ divider bottom, trimmed for 100 uA at tt
XMT vt pg vdd vdd sg13_lv_pmos w=7.4u l=0.5u ng=1 m=1 $ 12 uA ptat share, on pg so it tracks xm1 over corners

* rsil replica amplifier
XMA0 tail pb vdd vdd sg13_lv_pmos w=2u l=0.25u ng=1 m=12 $ 26 uA tail for slew into gf
XMA1 na vt tail vdd sg13_lv_pmos w=8u l=1u ng=1 m=1 $ gm/id 9 at l=1u, table lv_pmos
XMA2 gf vr tail vdd sg13_lv_pmos w=8u l=1u ng=1 m=1 $ matches xma1
XMA3 na na vss vss sg13_lv_nmos w=2u l=2u ng=1 m=1 $ gm/id 7, small gate to keep the mirror pole above the loop, table lv_nmos
XMA4 gf na vss vss sg13_lv_nmos w=2u l=2u ng=1 m=1 $ matches xma3
XMAO gf enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 $ off switch
XCA gf vss cap_cmim w=8e-6 l=8e-6 $ 0.1 pF dominant pole

* rsil replica, 100 uA = vt / r_rsil
XMF fd gf vr vss sg13_lv_nmos w=40u l=0.5u ng=1 m=1 $ gm/id 17 at l=0.5u, table lv_nmos
XRF vr vss vss rsil w=0.5e-6 l=182.6e-6 $ 2.48 kohm, 100 uA at tt
XMK pd vdd fd vss sg13_hv_nmos w=100u l=0.45u ng=1 m=1 $ cascode from vcc, wide for headroom on xmf, gm/id 17, table hv_nmos

* vcc mirror
* l=0.6u keeps the gate load on pd small, so pd settles within a few ns at slow.
XP0 pd pd vcc vcc sg13_hv_pmos w=10u l=0.6u ng=1 m=4 $ diode for 100 uA, table hv_pmos
XPV ib_vtoi pd vcc vcc sg13_hv_pmos w=10u l=0.6u ng=1 m=2 $ 50 uA
XPR xr pd vcc vcc sg13_hv_pmos w=10u l=0.6u ng=1 m=4 $ 100 uA
XPC xc pd vcc vcc sg13_hv_pmos w=10u l=0.6u ng=1 m=4 $ 100 uA
XPI xi pd vcc vcc sg13_hv_pmos w=10u l=0.6u ng=1 m=4 $ 100 uA

* ring line
XQRR xr ib_ring er vss npn13G2 Nx=1 $ unit reference, table npn13g2
XRER er vss vss rppd w=1e-6 l=3.62e-6 $ 1 kohm
XMHR vdd xr ib_ring vss sg13_lv_nmos w=40u l=0.5u ng=1 m=1 $ follower, gm/id 25 at l=0.5u, table lv_nmos
XMLR ib_ring nf vss vss sg13_lv_nmos w=2.5u l=0.25u ng=1 m=3 $ 23 uA follower bias at 0.9 v
XQKR xr xr vdd vss npn13G2 Nx=1 $ clamp while vdd is down
XCR xr vss cap_cmim w=14e-6 l=14e-6 $ 0.3 pF dominant pole

* cml line
XQRC xc ib_cml ec vss npn13G2 Nx=1 $ unit reference, table npn13g2
XREC ec vss vss rppd w=1e-6 l=3.62e-6 $ 1 kohm
XMHC vdd xc ib_cml vss sg13_lv_nmos w=40u l=0.5u ng=1 m=1 $ follower, gm/id 25 at l=0.5u, table lv_nmos
XMLC ib_cml nf vss vss sg13_lv_nmos w=2.5u l=0.25u ng=1 m=3 $ 23 uA follower bias at 0.9 v
XQKC xc xc vdd vss npn13G2 Nx=1 $ clamp while vdd is down
XCC xc vss cap_cmim w=14e-6 l=14e-6 $ 0.3 pF dominant pole

* injection line
XQRI xi ib_inj ei vss npn13G2 Nx=1 $ unit reference, table npn13g2
XREI ei vss vss rppd w=1e-6 l=3.62e-6 $ 1 kohm
XMHI vdd xi ib_inj vss sg13_lv_nmos w=40u l=0.5u ng=1 m=1 $ follower, gm/id 25 at l=0.5u, table lv_nmos
XMLI ib_inj nf vss vss sg13_lv_nmos w=2.5u l=0.25u ng=1 m=3 $ 23 uA follower bias at 0.9 v
XQKI xi xi vdd vss npn13G2 Nx=1 $ clamp while vdd is down
XCI xi vss cap_cmim w=14e-6 l=14e-6 $ 0.3 pF dominant pole

.ends bias
