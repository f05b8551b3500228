# Injection pull attempts

The locking range at N = 32 is the half-range of the phase response, (max - min)/2 of the pull per pulse, divided by the 8 ns reference period. A range of 0.25% needs a half-range of 20 ps at every corner, and alpha (the slope of the response at the lock point) must stay under 1.8 at the strongest corner. The pulser of five inverter delays is the same in every attempt (about 50 ps at tt, 69 ps at slow and 29 ps at fast).

Attempts 2 to 4 were measured with a private script: 16 pulses at stepped phases of a free-running ring near 4.0 GHz (band 22 at tt, 30 at slow and 14 at fast), one pulse every 8.37 ring periods, the reference through a kit buffer, and alpha as the largest slope of a three-harmonic fit to the response. Attempts 1, 5 and 6 were run on the injlock bench at tt (doc/notes/injection-bench.md), whose alpha is the largest chord slope of the samples.

| attempt | injection | tt (ps) | slow (ps) | fast (ps) | alpha tt, slow, fast | lock at +-0.25%, tt |
|---|---|---|---|---|---|---|
| 1 | 20 units (2 mA) into the stage 1 cross-coupled tail, as built | 13.9 (bench 14.6) | 10.5 | 9.4 | 0.70 (bench 2.53), -, - | neither side |
| 2 | 5 units (0.5 mA) into op1 through two cascodes, the upper base at vcc | 21.0 | no operating point | no operating point | 0.46, -, - | not run |
| 3 | as 2 with 10 units (1 mA) | 29.4 | no operating point | no operating point | 0.58, -, - | not run |
| 4 | 10 units into op1 through one cascode, base 0.3 V below vcc | 30.2 | 33.8 | 19.5 | 0.61, 0.67, 0.53 | not run |
| 5 | as 4 with 20 units (2 mA) | 36.8 (bench) | not run | not run | 2.31 (bench), -, - | neither side |
| 6 | as 5 with a 20 uA trickle from the cascode emitter to vss | 43.7 (bench) | not run | not run | 0.77 (bench), -, - | +0.25% held within 4.3 ps; -0.25% moved 2.5 ps in the last period, not settled in four pulses |

Attempt 1 is what ilro contains. The colleague's figures for it come from the private script, the bench figures from runs/injlock.tt.txt.

## Injection into op1

In attempts 2 to 6 the pulse switches the ib_inj units as before, but their collector current is drawn from the stage 1 output op1 through an npn cascode instead of from the cross-coupled tail. A current pulse on one output moves the stage 1 crossing itself, earlier when op1 falls and later when it rises, so the response reverses sign over the ring period with a mean near zero, and there is one lock point per ring period instead of two. The cascode base (kv) sits about 0.3 V below vcc, from a 10 kohm and 20 kohm rppd divider between vcc and kb with 0.6 pF to vcc (doc/notes/injection-cascode-bias.md). The divider adds about 30 uA from vcc. In the stepped runs 1 mA into op1 pulled twice as far as 2 mA into the tail, and the fast corner was the weakest.

Attempt 5 put 1.62 V across the off unit (cascode emitter to unit emitter) at tt, so kv would have to come down by about 0.15 V (equal divider resistors) before this cut could be used.

## The stepped response overstates the pull

The confirming runs at 125 MHz lost lock on both sides in attempts 1 and 5, although attempt 5 showed a half-range of 36.8 ps (0.46%) in the stepped run. The phase walked 12 to 57 ps a period. In both attempts the first pulse of the stepped run, which follows a long free run as every pulse at 125 MHz does, pulled far less than its neighbours in the train at the same phase (7.7 ps against 34 to 37 ps in attempt 1, 12 ps against 38 ps in attempt 5). Between the pulses of the train the free-running period was also 0.25 ps shorter than before the first pulse. Each pulse therefore leaves a state that decays over nanoseconds and adds to the next pulse 2.1 ns later. A likely cause is the node between the units and the cascode, which every pulse leaves about 0.3 V low and which is then recharged through the cascode from the ring. The bench's chord alpha above 1.8 in attempts 1 and 5 comes from that first pulse and is not a property of the lock point.

Attempt 6 supports this. A 20 uA trickle from that node to vss (a 140 um rppd) holds it near its conducting level, and the first pulse of the stepped run then pulled 30 ps against 36 to 44 ps for its neighbours. The half-range rose to 43.7 ps (0.55%) with alpha 0.77. The +0.25% run held its phase within 4.3 ps over four pulses, and the -0.25% run stayed within 5.6 ps but still moved 2.5 ps in its last period, so it needs a longer run before it counts as locked. The trickle also brings the off unit down to 1.36 V vce. Attempt 6 has not been run at slow or fast, nor through the ring bench, so ilro still contains attempt 1.

Until a stepped run with pulses 8 ns apart has been compared with the present one, the confirming runs decide whether a cut locks, and the half-ranges in the table are upper bounds for operation at 125 MHz.
