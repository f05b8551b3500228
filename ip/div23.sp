.subckt div23 ckp ckn modinp modinn p last_n op on modoutp modoutn ib_cml vcc vss core=4 logic=4 follow=2

* clock followers
XQF1p vcc ckp ckfp vss npn13G2 Nx=1 $ follower, well under the 1.7 mA ft peak, table npn13g2
XRF1pc ckfp F1p_c vss rppd w=1e-6 l=7.5e-6 m={follow} $ 0.2 V drop keeps the source vce under 1.6 V
XQF1ps F1p_c ib_cml F1p_e vss npn13G2 Nx=1 m={follow} $ unit copies of ib_cml
XRF1pe F1p_e vss vss rppd w=1e-6 l=3.62e-6 m={follow} $ unit emitter resistor of ip/bias.sp
cwF1p ckfp vss 3f
XQF1n vcc ckn ckfn vss npn13G2 Nx=1 $ follower, well under the 1.7 mA ft peak, table npn13g2
XRF1nc ckfn F1n_c vss rppd w=1e-6 l=7.5e-6 m={follow} $ 0.2 V drop keeps the source vce under 1.6 V
XQF1ns F1n_c ib_cml F1n_e vss npn13G2 Nx=1 m={follow} $ unit copies of ib_cml
XRF1ne F1n_e vss vss rppd w=1e-6 l=3.62e-6 m={follow} $ unit emitter resistor of ip/bias.sp
cwF1n ckfn vss 3f

* prescaler master, transparent while ck is low
XRL1p vcc q1p vss rsil w=0.5e-6 l={214.3e-6/core} $ 300 mV at core units, table cml_stage
XRL1n vcc q1n vss rsil w=0.5e-6 l={214.3e-6/core} $ matches the other load
XQL1d1 q1n g1p L1_et vss npn13G2 Nx=1 $ ft near 230 GHz at 0.4 mA, table npn13g2
XQL1d2 q1p g1n L1_et vss npn13G2 Nx=1 $ matches d1
XQL1h1 q1n q1p L1_eh vss npn13G2 Nx=1 $ hold pair, same as the data pair
XQL1h2 q1p q1n L1_eh vss npn13G2 Nx=1 $ matches h1
XQL1c1 L1_et ckfn L1_ec vss npn13G2 Nx=1 $ clock pair carries the whole tail, table npn13g2
XQL1c2 L1_eh ckfp L1_ec vss npn13G2 Nx=1 $ matches c1
XQL1t L1_ec ib_cml L1_te vss npn13G2 Nx=1 m={core} $ unit copies of ib_cml, 100 uA each
XRL1t L1_te vss vss rppd w=1e-6 l=3.62e-6 m={core} $ unit emitter resistor of ip/bias.sp
cwL1p q1p vss 4f
cwL1n q1n vss 4f

* prescaler slave, transparent while ck is high
XRL2p vcc op vss rsil w=0.5e-6 l={214.3e-6/core} $ 300 mV at core units, table cml_stage
XRL2n vcc on vss rsil w=0.5e-6 l={214.3e-6/core} $ matches the other load
XQL2d1 on q1p L2_et vss npn13G2 Nx=1 $ ft near 230 GHz at 0.4 mA, table npn13g2
XQL2d2 op q1n L2_et vss npn13G2 Nx=1 $ matches d1
XQL2h1 on op L2_eh vss npn13G2 Nx=1 $ hold pair, same as the data pair
XQL2h2 op on L2_eh vss npn13G2 Nx=1 $ matches h1
XQL2c1 L2_et ckfp L2_ec vss npn13G2 Nx=1 $ clock pair carries the whole tail, table npn13g2
XQL2c2 L2_eh ckfn L2_ec vss npn13G2 Nx=1 $ matches c1
XQL2t L2_ec ib_cml L2_te vss npn13G2 Nx=1 m={core} $ unit copies of ib_cml, 100 uA each
XRL2t L2_te vss vss rppd w=1e-6 l=3.62e-6 m={core} $ unit emitter resistor of ip/bias.sp
cwL2p op vss 4f
cwL2n on vss 4f

* next master input, not o and not s
XRG1p vcc g1p vss rsil w=0.5e-6 l={214.3e-6/core} $ 300 mV at core units, table cml_stage
XRG1n vcc g1n vss rsil w=0.5e-6 l={214.3e-6/core} $ matches the other load
XQG1a1 g1n on G1_x vss npn13G2 Nx=1 $ upper pair, ft near 230 GHz at 0.4 mA, table npn13g2
XQG1a2 g1p op G1_x vss npn13G2 Nx=1 $ matches a1
XQG1z g1p vcc G1_z vss npn13G2 Nx=1 $ returns the idle branch at the upper level, keeps vce under 1.6 V
XQG1b1 G1_x sfn G1_e vss npn13G2 Nx=1 $ lower pair, same size
XQG1b2 G1_z sfp G1_e vss npn13G2 Nx=1 $ matches b1
XQG1t G1_e ib_cml G1_te vss npn13G2 Nx=1 m={core} $ unit copies of ib_cml, 100 uA each
XRG1t G1_te vss vss rppd w=1e-6 l=3.62e-6 m={core} $ unit emitter resistor of ip/bias.sp
cwG1p g1p vss 3f
cwG1n g1n vss 3f

* end-of-cycle latch, transparent while ck is low
XRL3p vcc modoutp vss rsil w=0.5e-6 l={214.3e-6/logic} $ 300 mV at logic units, table cml_stage
XRL3n vcc modoutn vss rsil w=0.5e-6 l={214.3e-6/logic} $ matches the other load
XQL3d1 modoutn g2p L3_et vss npn13G2 Nx=1 $ ft near 230 GHz at 0.4 mA, table npn13g2
XQL3d2 modoutp g2n L3_et vss npn13G2 Nx=1 $ matches d1
XQL3h1 modoutn modoutp L3_eh vss npn13G2 Nx=1 $ hold pair, same as the data pair
XQL3h2 modoutp modoutn L3_eh vss npn13G2 Nx=1 $ matches h1
XQL3c1 L3_et ckfn L3_ec vss npn13G2 Nx=1 $ clock pair carries the whole tail, table npn13g2
XQL3c2 L3_eh ckfp L3_ec vss npn13G2 Nx=1 $ matches c1
XQL3t L3_ec ib_cml L3_te vss npn13G2 Nx=1 m={logic} $ unit copies of ib_cml, 100 uA each
XRL3t L3_te vss vss rppd w=1e-6 l=3.62e-6 m={logic} $ unit emitter resistor of ip/bias.sp
cwL3p modoutp vss 4f
cwL3n modoutn vss 4f

* end-of-cycle input, o and modin
XRG2p vcc g2p vss rsil w=0.5e-6 l={214.3e-6/logic} $ 300 mV at logic units, table cml_stage
XRG2n vcc g2n vss rsil w=0.5e-6 l={214.3e-6/logic} $ matches the other load
XQG2a1 g2n op G2_x vss npn13G2 Nx=1 $ upper pair, ft near 230 GHz at 0.4 mA, table npn13g2
XQG2a2 g2p on G2_x vss npn13G2 Nx=1 $ matches a1
XQG2z g2p vcc G2_z vss npn13G2 Nx=1 $ returns the idle branch at the upper level, keeps vce under 1.6 V
XQG2b1 G2_x mifp G2_e vss npn13G2 Nx=1 $ lower pair, same size
XQG2b2 G2_z mifn G2_e vss npn13G2 Nx=1 $ matches b1
XQG2t G2_e ib_cml G2_te vss npn13G2 Nx=1 m={logic} $ unit copies of ib_cml, 100 uA each
XRG2t G2_te vss vss rppd w=1e-6 l=3.62e-6 m={logic} $ unit emitter resistor of ip/bias.sp
cwG2p g2p vss 3f
cwG2n g2n vss 3f

* swallow latch, transparent while ck is high
XRL4p vcc sp vss rsil w=0.5e-6 l={214.3e-6/logic} $ 300 mV at logic units, table cml_stage
XRL4n vcc sn vss rsil w=0.5e-6 l={214.3e-6/logic} $ matches the other load
XQL4d1 sn modoutp L4_et vss npn13G2 Nx=1 $ ft near 230 GHz at 0.4 mA, table npn13g2
XQL4d2 sp modoutn L4_et vss npn13G2 Nx=1 $ matches d1
XQL4h1 sn sp L4_eh vss npn13G2 Nx=1 $ hold pair, same as the data pair
XQL4h2 sp sn L4_eh vss npn13G2 Nx=1 $ matches h1
XQL4c1 L4_et ckfp L4_ec vss npn13G2 Nx=1 $ clock pair carries the whole tail, table npn13g2
XQL4c2 L4_eh ckfn L4_ec vss npn13G2 Nx=1 $ matches c1
XQL4t L4_ec ib_cml L4_te vss npn13G2 Nx=1 m={logic} $ unit copies of ib_cml, 100 uA each
XRL4t L4_te vss vss rppd w=1e-6 l=3.62e-6 m={logic} $ unit emitter resistor of ip/bias.sp
cwL4p sp vss 4f
cwL4n sn vss 4f

* swallow followers
XQF2p vcc sp sfp_e vss npn13G2 Nx=1 $ 100 uA follower, table npn13g2
XRF2ps sfp_e sfp vss rppd w=1e-6 l=7.5e-6 m=1 $ 0.2 V drop lets the forcing follower win
XRF2pc sfp F2p_c vss rppd w=1e-6 l=7.5e-6 m=1 $ 0.2 V drop keeps the source vce under 1.6 V
XQF2ps F2p_c ib_cml F2p_e vss npn13G2 Nx=1 m=1 $ unit copies of ib_cml
XRF2pe F2p_e vss vss rppd w=1e-6 l=3.62e-6 m=1 $ unit emitter resistor of ip/bias.sp
cwF2p sfp vss 3f
XQF2n vcc sn sfn_e vss npn13G2 Nx=1 $ 100 uA follower, table npn13g2
XRF2ns sfn_e sfn vss rppd w=1e-6 l=7.5e-6 m=1 $ 0.2 V drop lets the forcing follower win
XRF2nc sfn F2n_c vss rppd w=1e-6 l=7.5e-6 m=1 $ 0.2 V drop keeps the source vce under 1.6 V
XQF2ns F2n_c ib_cml F2n_e vss npn13G2 Nx=1 m=1 $ unit copies of ib_cml
XRF2ne F2n_e vss vss rppd w=1e-6 l=3.62e-6 m=1 $ unit emitter resistor of ip/bias.sp
cwF2n sfn vss 3f

* modin followers
XQF3p vcc modinp mifp_e vss npn13G2 Nx=1 $ 100 uA follower, table npn13g2
XRF3ps mifp_e mifp vss rppd w=1e-6 l=7.5e-6 m=1 $ 0.2 V drop lets the forcing follower win
XRF3pc mifp F3p_c vss rppd w=1e-6 l=7.5e-6 m=1 $ 0.2 V drop keeps the source vce under 1.6 V
XQF3ps F3p_c ib_cml F3p_e vss npn13G2 Nx=1 m=1 $ unit copies of ib_cml
XRF3pe F3p_e vss vss rppd w=1e-6 l=3.62e-6 m=1 $ unit emitter resistor of ip/bias.sp
cwF3p mifp vss 3f
XQF3n vcc modinn mifn_e vss npn13G2 Nx=1 $ 100 uA follower, table npn13g2
XRF3ns mifn_e mifn vss rppd w=1e-6 l=7.5e-6 m=1 $ 0.2 V drop lets the forcing follower win
XRF3nc mifn F3n_c vss rppd w=1e-6 l=7.5e-6 m=1 $ 0.2 V drop keeps the source vce under 1.6 V
XQF3ns F3n_c ib_cml F3n_e vss npn13G2 Nx=1 m=1 $ unit copies of ib_cml
XRF3ne F3n_e vss vss rppd w=1e-6 l=3.62e-6 m=1 $ unit emitter resistor of ip/bias.sp
cwF3n mifn vss 3f

* p low holds s at 0
XQPF vcc pf sfn vss npn13G2 Nx=1 $ wired-or onto the follower output
XRPF1 vcc pf vss rhigh w=0.5e-6 l=37e-6 $ 100 kohm, holds pf at vcc while p is low
XRPF2 pf PF_d vss rhigh w=0.5e-6 l=30e-6 $ 82 kohm, pf at 0.45 vcc while p is high
XMPF PF_d p vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1 $ faces vcc, table hv_nmos

* last_n low holds modin at 1
XQXF vcc xf mifp vss npn13G2 Nx=1 $ wired-or onto the follower output
XRXF1 vcc xf vss rhigh w=0.5e-6 l=37e-6 $ 100 kohm, holds xf at vcc while last_n is low
XRXF2 xf XF_d vss rhigh w=0.5e-6 l=30e-6 $ 82 kohm, xf at 0.45 vcc while last_n is high
XMXF XF_d last_n vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1 $ faces vcc, table hv_nmos

.ends div23
