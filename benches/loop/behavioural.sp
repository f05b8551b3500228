* behavioural ring, pulser and divider for the settling run of the loop bench; never part of the ip

* ring phase in cycles on a 1 F node, a whole number at each rising crossing: frequency from the steering
* fit, times one plus the bench's detuning on node detune, and each injection pulse shifting the
* ring by the pull map that the bench measured on the transistor ring (centre and two harmonics, in
* seconds, positive when delayed). The ring is held until t_run, so that div starts only once the bias
* and the reference have started.
.subckt ring_model steer detune pinj th vss params: freq=4e9 width=30p centre=0 cos1=0 cos2=0 sin1=0 sin2=0
+ t_run=0
bfreq vss th i = 0.5*(1 + tanh((time - {t_run})/100p))*(pwl(v(steer), @FIT@)
+ *(1 + v(detune))
+ - v(pinj)*{freq/width}*({centre} + {cos1}*cos(2*pi*v(th)) + {cos2}*cos(4*pi*v(th))
+ + {sin1}*sin(2*pi*v(th)) + {sin2}*sin(4*pi*v(th))))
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
