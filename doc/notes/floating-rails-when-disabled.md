# Disabled operating point left to leakage

At ss_cold the operating point of the disabled macro failed in the `osc`, `off` and `timeout` benches whenever an option moved (gmin 1e-11 was enough), and the transient that followed stopped at the en edge. While disabled, the ring rail and the buffer rails were held only by the leakage of their headers and of the devices below them, which is a few attoamperes at -40 C.

Each switched rail now has an NMOS to vss gated by en_b, so every node of the ring and the buffer has a defined level while the macro is disabled. The operating point then solved without stepping in every bench at the three corners, and the disabled current at ff_hot stayed at 34 nA (`off` deck, direct ngspice run with the signoff ff_hot header).

One mismatch sample at ss_cold in the first whole sign-off run still needed the transient fallback for its operating point. The benches that start disabled now give the switched rails a start at vss with .nodeset, and that sample's operating point then solved directly.
