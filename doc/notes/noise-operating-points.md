# Operating points of the noise decks

The noise budget measures device noise with `.noise` at operating points taken from a transient, so every point is found again by a DC solve with the ring's stage outputs held by sources. Three of these solves failed or were too slow at first.

With the cascode added over the cmlbuf output pair, the ring bench's surroundings (bias, vtoi, ilro, spine and cmlbuf) found no operating point at all: gmin and source stepping both failed, at the bias's npn. A node set of the two cmlbuf outputs a little below vcc lets the solve converge directly, and every deck of the budget that carries the ring bench's surroundings has it.

With the stage outputs held at points of the cycle and those surroundings present, the solves needed gmin stepping at about 20 s a point, and one ended in a failed bias. Seeding every node from the transient did not help; it made each solve slower. The held decks now carry ilro alone, with its tail lines and ib_inj held at their levels from the transient, and converge directly at about 0.6 s a deck and noise run. Holding the tail lines is also what the budget needs, because the vtoi's noise enters once, through k.

With the whole ilro present, each operating point of the reference path took gmin stepping at about 1.5 s a point, against 0.1 s without it, and the detector's flops failed to settle with their clock held at mid-rail. The path decks therefore carry only ilro's pulse generator, copied line by line from the netlist with the injection switch's drain at vss, and the detector loads ref in the transient only.
