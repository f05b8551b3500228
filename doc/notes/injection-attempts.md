# Injection pull attempts

The locking range at N = 32 is the half-range of the phase response, (max - min)/2 of the pull per pulse, divided by the 8 ns reference period. A range of 0.25% needs a half-range of 20 ps at every corner, and alpha must stay under 1.8 at the strongest corner. The pulser of five inverter delays is the same in every attempt.

ilro contains attempt 6: 20 ib_inj units (2 mA at tt) drawn from the stage 1 output op1 through one npn cascode, with a 20 uA trickle from the cascode emitter to vss and an idle copy of the cascode and trickle on on1. The figures below come from the injlock bench with the kit cells' schematic netlists and the floorplan's wire loads (doc/notes/ring-wire-loads.md), with pulses 8 ns apart, its range taken as the half-range over the reference period. The bench now takes the kit cells from their extracted layouts, where the pulse is a runt and the range falls to 0.104, 0.114 and 0.014 % (doc/notes/ring-pulser.md), and its records hold those runs. With 3 fF a node the same bench gave 37.7 ps at tt, 41.9 ps at slow and 22.6 ps at fast.

| corner | peak pull (ps) | range (%) | mean pull (ps) | middle of the range (ps) | alpha | alpha_slope | lock at +0.25%, -0.25% | pulse at the switch (ps) | vce max (V) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 38.9 | 0.49 | 8.2 | 10.8 | 0.98 | 0.67 | both | 49 | 1.37 |
| slow | 43.9 | 0.55 | 7.3 | 3.2 | 1.10 | 0.66 | both | 72 | 1.44 |
| fast | 22.6 | 0.28 | 2.9 | 5.1 | 0.57 | 0.62 | both | 18 | 1.37 |

The pull follows the width of the pulse at the switch gate, which is shortest at fast. Twenty-six units with a switch widened in proportion lost the pulse at fast, because the pulser's last inverter could not drive the wider gate (doc/notes/ring-wire-loads.md). A pulse delays the ring on average at every corner, so the lock point sits in the middle of the range when the ring free-runs faster than N f_ref by mid_ps/T_ref: 0.13% at tt, 0.04% at slow and 0.06% at fast. vce is highest at slow, where the npn that sets the cascode bias (xq53) reaches 1.44 V and the off injection unit 1.41 V (a 20 ns run of three pulses at band 31 in a copy of the bench, schematic).

## Injection into op1

The pulse switches the ib_inj units, whose collector current is drawn from op1 through an npn cascode. A current pulse on one output moves the stage 1 crossing itself, earlier when op1 falls and later when it rises, so the response reverses sign over the ring period, and there is one lock point per ring period. The cascode base (kv) sits 0.26 V below vcc at tt, from a 1:2 rppd divider (9.3 kohm and 18.5 kohm) between vcc and kb with 0.6 pF to vcc (doc/notes/injection-cascode-bias.md). The divider adds 28 uA from vcc at tt.

Without the trickle (attempt 5), each pulse left the node between the units and the cascode about 0.3 V low, to be recharged through the cascode from the ring over nanoseconds. The trickle (a 140 um rppd, 21 uA at tt) holds that node near its conducting level, and it lowers the vce of the off unit, which was 1.62 V at tt without it (attempt 5). The idle cascode on on1 has its own trickle, so both outputs of stage 1 carry the same load and the same current. Stages 2 to 4 have no cascode, so stage 1 carries the collector capacitance of one cascode more on each output than the other stages.

While vcc is up and the bias is still off, nothing pulls kb down, so kb and kv sit at vcc, ci at about vcc - 0.7 V, and the off unit carries 1.77 V vce at tt and 1.82 V at fast with its emitter at vss (operating points with vdd at 0 in a copy of the bench, schematic). In operation it reaches 1.41 V at slow. This belongs with the supply-ramp misses in doc/notes/npn-vce-rating.md.

## Earlier attempts

Attempts 2 to 4 were measured with a script that was not committed: 16 pulses at stepped phases of a free-running ring near 4.0 GHz (band 22 at tt, 30 at slow and 14 at fast), one pulse every 8.37 ring periods, the reference through a kit buffer, and alpha as the largest slope of a three-harmonic fit to the response. Attempts 1, 5 and 6 were run at tt on the injlock bench of that time (commit 10b7b17, attempts 5 and 6 in copies of it), which also placed its pulses 8.37 ring periods (2.1 ns) apart and took alpha as the largest chord slope of the samples. Pulses this close add to one another (doc/notes/injection-bench.md), so every figure in this table is an upper bound for operation at 125 MHz.

| attempt | injection | tt (ps) | slow (ps) | fast (ps) | alpha tt, slow, fast | lock at +-0.25%, tt |
|---|---|---|---|---|---|---|
| 1 | 20 units (2 mA) into the stage 1 cross-coupled tail | 13.9 (bench 14.6) | 10.5 | 9.4 | 0.70 (bench 2.53), -, - | neither side |
| 2 | 5 units (0.5 mA) into op1 through two cascodes, the upper base at vcc | 21.0 | no operating point | no operating point | 0.46, -, - | not run |
| 3 | as 2 with 10 units (1 mA) | 29.4 | no operating point | no operating point | 0.58, -, - | not run |
| 4 | 10 units into op1 through one cascode, base 0.3 V below vcc | 30.2 | 33.8 | 19.5 | 0.61, 0.67, 0.53 | not run |
| 5 | as 4 with 20 units (2 mA) | 36.8 (bench) | not run | not run | 2.31 (bench), -, - | neither side |
| 6 | as 5 with a 20 uA trickle from the cascode emitter to vss | 43.7 (bench) | not run | not run | 0.77 (bench), -, - | +0.25% held within 4.3 ps; -0.25% moved 2.5 ps in the last period, not settled in four pulses |

Attempt 1 was built into ilro until attempt 6 replaced it. Its first figures come from the script that was not committed, and its bench figures from runs/injlock.tt.txt at commit 10b7b17. On the injlock bench with all corners, attempt 1 gave a peak pull of 14.2 ps at tt, 9.6 ps at slow and 10.0 ps at fast (commit bd2c524).

Tail injection acts at both crossings of stage 1, so its response repeats every half ring period and carries a mean delay (doc/notes/ring-injection.md). The middle of its pull range sat 22 ps from zero at tt (runs/injlock.tt.txt at commit 10b7b17). In the stepped runs, 1 mA into op1 pulled twice as far as 2 mA into the tail.

In attempts 1 and 5 the confirming runs at 125 MHz lost lock on both sides, although attempt 5 showed a half-range of 36.8 ps (0.46%) in the stepped run, and the phase walked 12 to 57 ps a period. The first pulse of the stepped run, which follows a long free run as every pulse at 125 MHz does, pulled far less than its neighbours at the same phase (7.7 ps against 34 to 37 ps in attempt 1, 12 ps against 38 ps in attempt 5). The bench's chord alpha above 1.8 in attempts 1 and 5 comes from that first pulse. With the trickle of attempt 6 the first pulse pulled 30 ps against 36 to 44 ps for its neighbours.
