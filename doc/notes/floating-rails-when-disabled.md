# Disabled operating point left to leakage

At ss_cold the operating point of the disabled macro failed in the `osc`, `off` and `timeout` benches whenever an option moved (gmin 1e-11 was enough), and the transient that followed stopped at the en edge. While disabled, the ring rail and the buffer rails were held only by the leakage of their headers and of the devices below them, which is a few attoamperes at -40 C.

Each switched rail now has an NMOS to vss gated by en_b, so every node of the ring and the buffer has a defined level while the macro is disabled. The operating point then solved without stepping in every bench at the three corners, and the disabled current at ff_hot stayed at 34 nA (`off` deck, direct ngspice run with the signoff ff_hot header).

In the first whole sign-off runs, one mismatch sample at ss_cold needed the transient fallback for its operating point, and another failed it outright, with the rhigh models reporting voltages beyond their range during the first Newton steps. The benches that start disabled now include `benches/disabled_start.inc`, which gives the whole disabled state (rails and ring at vss, the enable latches and time-out at their disabled levels) as the start of the operating point. Both samples then solved without stepping.
