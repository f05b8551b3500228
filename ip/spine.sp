.subckt spine ringp ringn clkp clkn ib_cml vcc vss

* output pair into the spine
xr1 vcc clkn vss rsil w=2e-6 l=34e-6 $ 125 ohm, 300 mV at 2.4 mA
xr2 vcc clkp vss rsil w=2e-6 l=34e-6
xq1 clkn ringp se vss npn13G2 Nx=2 m=2 $ 0.6 mA an emitter
xq2 clkp ringn se vss npn13G2 Nx=2 m=2
xq3 se kb te vss npn13G2 Nx=2 m=2 $ cascode, keeps the tail vce under 1 V
xq4 te ib_cml ue vss npn13G2 Nx=1 m=24 $ 24 ib_cml units
xr4 ue vss vss rppd w=1e-6 l=3.62e-6 m=24

* cascode bias at vcc - vbe
xq5 vcc vcc kb vss npn13G2 Nx=1
xr5 kb kr vss rppd w=1e-6 l=18e-6 $ 0.5 V drop keeps xq6 under 1.6 V vce
xq6 kr ib_cml ke vss npn13G2 Nx=1
xr6 ke vss vss rppd w=1e-6 l=3.62e-6
xc1 vcc kb cap_cmim w=10e-6 l=10e-6

cw1 clkp vss 5f
cw2 clkn vss 5f
cw3 se vss 3f
.ends spine
