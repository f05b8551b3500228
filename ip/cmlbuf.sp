.subckt cmlbuf tapp tapn ckp ckn ib_cml vcc vss

* input followers, the ring sees two bases only
XQFp vcc tapp fp vss npn13G2 Nx=1 $ 200 uA, well under the 1.7 mA ft peak, table npn13g2
XRFpc fp fpc vss rppd w=1e-6 l=7.5e-6 m=2 $ 0.2 V drop keeps the source vce under 1.6 V
XQFps fpc ib_cml fpe vss npn13G2 Nx=1 m=2 $ 2 unit copies of ib_cml
XRFpe fpe vss vss rppd w=1e-6 l=3.62e-6 m=2 $ unit emitter resistor of ip/bias.sp
XQFn vcc tapn fn vss npn13G2 Nx=1
XRFnc fn fnc vss rppd w=1e-6 l=7.5e-6 m=2
XQFns fnc ib_cml fne vss npn13G2 Nx=1 m=2
XRFne fne vss vss rppd w=1e-6 l=3.62e-6 m=2
cwfp fp vss 3f
cwfn fn vss 3f

* output pair
XRp vcc ckp vss rsil w=0.5e-6 l=53.6e-6 $ 300 mV at 400 uA, table cml_stage
XRn vcc ckn vss rsil w=0.5e-6 l=53.6e-6 $ matches xrp
XQp ckn fp e vss npn13G2 Nx=1 $ ft near 230 GHz at 0.4 mA, table npn13g2
XQn ckp fn e vss npn13G2 Nx=1
XQt e ib_cml te vss npn13G2 Nx=1 m=4 $ 4 unit copies, drives the first divider cell at 13 GHz
XRt te vss vss rppd w=1e-6 l=3.62e-6 m=4
cwp ckp vss 6f
cwn ckn vss 6f

.ends cmlbuf
