# Line sweep of the rail loop bench

The first `railloop` bench swept vdd from 1.08 to 1.32 V after its operating point at the corner's supply. At tt and -40 C it read a line regulation of 236 mV: the first point of the sweep, 0.12 V below the operating point, solved with the amplifier's output at vss and vreg at 1.073 V, and every later point had vreg at 0.838 V. A transient that ramped the same circuit's supply from 1.2 V down to 1.08 V and up to 1.32 V in 10 us kept vreg between 0.828 and 0.853 V, so that state is a dc solution that the circuit does not reach.

The bench now sweeps twice from its operating point, up to 1.32 V and down to 1.08 V in 10 mV steps, and takes the spread over both. The same case then read 2.24 mV (`signoff sim signoff/wadosc.toml railloop --corner tt --at temp=-40,27,105`).
