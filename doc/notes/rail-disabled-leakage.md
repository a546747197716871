# Rail leakage while disabled

The first rail with every branch switched off by its gates drew 26 nA from vdd at ff_hot while disabled (operating point of the rail alone, vreg with no load). Three kinds of path carried it.

Long sg13_lv nmos leak far more than short ones at ff_hot with the gate at vss and the drain at vdd: 0.3/0.13 um about 1 nA, 1/4 um 9.5 nA, 8/4 um 121 nA, because the kit's models give the short device the higher threshold. The amplifier's tail and pair, stacked on vdd through the pulled-up mirror and gate nodes, carried about 8 nA this way, and the degenerated reference device would have carried tens of nA.

The gate of a device that is on while the macro is disabled sees the whole supply across its oxide. The 0.15/100 um pmos that made the enable delay drew 4.8 nA of gate current alone (about 0.3 nA per square micrometre for pmos and 4.5 for nmos at 1.32 V).

The pass device leaks about 4 nA into the vreg pull-down.

The reference, the stack and the detectors now sit behind a short header (xm11) with its own pull-down, every tail of the amplifier and the level detector returns through one short switch (xm33), the pass device has a short series switch (xm40), the delay uses a 0.15/10 um pmos into a 600 fF capacitor, and the nmos of the delay's inverters are stacked. The rail alone then draws 10.9 nA at ff_hot. The core's header no longer leaks, because its source is vreg at vss, so the macro's disabled current moved from 30.2 nA to 31.8 nA (`signoff sim signoff/wadosc.toml off --corner ff_hot`, before and after the rail).
