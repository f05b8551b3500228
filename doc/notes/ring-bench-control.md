# Ring bench state lost between runs

The first ring bench ran for over 20 minutes at tt and printed nothing useful. Its control loop stored the frequency guess and the running maxima with plain `let` after each transient, which put them in the transient's plot, and `destroy all` removed them. The next run then had no valid time step or stop time, every measurement failed, and the loop kept going on stale values.

The loop now keeps everything that outlives a run in vectors created in the const plot before the first transient (fg, worst, flo, fhi, swing) and writes them by index. Vectors of length two are used for single values, because ngspice refuses to index a scalar. Node differences are taken with `vecmax(v(a) - v(b))`, because `meas` does not accept an expression.
