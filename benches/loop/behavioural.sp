* behavioural ring, pulser and divider for the settling run of the loop bench; never part of the ip

* ring phase in cycles on a 1 F node: frequency from the steering fit, a known detuning after t_detune,
* and the pull of each injection pulse, which repeats every half cycle because it acts at both crossings
.subckt ring_model steer pinj th vss params: theta0=0 alpha=1 width=30p detune=0 t_detune=1
bfreq vss th i = pwl(v(steer), @FIT@)*(1 + {detune}*0.5*(1 + tanh((time - {t_detune})/1e-9)))
+ - v(pinj)*{alpha}/(4*pi*{width})*sin(4*pi*(v(th) - {theta0}))
cth th vss 1
.ends

* pulse of about width on each rising edge of dly while inj_en is high
.subckt pulser_model dly inj_en pinj vdd vss params: width=30p
bcopy dlyc vss v = v(dly)
rdel dlyc dlyd 1k
cdel dlyd vss {width/0.693/1k}
bpulse pinj vss v = 0.25*(1 + tanh((v(dly) - v(vdd)/2)/0.04))*(1 - tanh((v(dlyd) - v(vdd)/2)/0.04))
+ *0.5*(1 + tanh((v(inj_en) - v(vdd)/2)/0.04))
.ends

* divider and cml2cmos as one phase map, delayed by the fitted latency
.subckt divider_model th div vdd vss params: divide=32 latency=0 freq=4e9
bdiv divs vss v = v(vdd)/2*(1 + tanh(30*sin(2*pi*(v(th) - {latency*freq})/{divide})))
rdiv divs div 50
.ends

* bias stand-in for the power-up that seeds the transistor runs: the real bias cell takes over 100 ns
* to start, and the deck has no operating point of its own. Only node voltages are taken from it;
* every measured run uses the bias cell, with its own operating point.
.subckt bias_seed en ib_vtoi ib_cp ib_cml ib_ring ib_inj vdd vcc vss
vtap tap vss 0.248
xrrep tap sense vss rsil w=0.5e-6 l=182.6e-6
vsense sense vss 0
fring vcc ib_ring vsense 1
fcml vcc ib_cml vsense 1
finj vcc ib_inj vsense 1
fvtoi vcc ib_vtoi vsense 0.5
fcp vdd ib_cp vsense 0.25
xqring ib_ring ib_ring ering vss npn13G2 Nx=1
xrring ering vss vss rppd w=1e-6 l=3.62e-6
xqcml ib_cml ib_cml ecml vss npn13G2 Nx=1
xrcml ecml vss vss rppd w=1e-6 l=3.62e-6
xqinj ib_inj ib_inj einj vss npn13G2 Nx=1
xrinj einj vss vss rppd w=1e-6 l=3.62e-6
.ends
