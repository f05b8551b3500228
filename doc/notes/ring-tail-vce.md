# Tail copies over 1.6 V Vce

The first ring bench printed a largest npn Vce of 1.66 V at tt. The cross-coupled tail copy (xq1f) carries about 10% of the tail at the top of the control range, so its emitter sits about 20 mV above vss while its collector follows the pair emitters near vcc - 0.95 V. The fast corner raises vcc to 2.625 V, so the margin is gone there too.

Every tail copy now has an npn cascode (xq<k>g, xq<k>h) whose base is kb, the vcc - vbe node that also biases the injection cascode. The copies then see about 0.7 V and the cascodes about 0.7 V, with the cascode base-collector junction forward biased by under 0.2 V.
