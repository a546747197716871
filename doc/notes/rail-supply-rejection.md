# Rail supply rejection

The rail passes fast supply changes to vreg. The closed-loop rejection from vdd to vreg at tt is 34 dB at 10 kHz, 16 dB at 100 kHz, 7.7 dB at 300 kHz, 1.3 dB at 1 MHz and 11 dB at 10 MHz, against the 20 dB of the rail_rejection row. The Miller capacitor xc3 holds the pass gate to vreg above the loop's unity gain (0.69 MHz), so the pass device sees the whole supply step on its gate-source voltage.

The runs below were made outside CI on a scratch copy of the netlist at 65dab76, with `signoff sim` at one corner, and a closed-loop ac deck (railloop with the break shorted and the ac source on vdd). None of the changes is in the netlist.

## Attempts

1. A capacitor from the pass gate to vdd beside the Miller capacitor. With 1 to 4 pF (cap_cmim 26 to 52 um square) the rejection at 1 MHz rose from 1.3 to 10.5 dB, but stayed at 7 dB at 300 kHz and 15 dB at 100 kHz. Smaller Miller capacitors (170 and 85 fF) with a quarter or half of the amplifier's tail current kept the unity gain but gave at best 13 to 15 dB at 300 kHz. Below the unity gain the pass gate follows vreg through xc3 rather than vdd, so vreg follows vdd with the transconductance of the pass device scaled by Cm/(Cm + Cgate), about 11 uS against the core's 6.7 uS load at tt. A ratio small enough for 20 dB would need about 70 pF on the gate.
2. Compensation at the pass gate alone: no Miller capacitor, 2 pF from the gate to vdd, 1 pF of decoupling instead of 1.9 pF and a quarter of the tail current (xm32 0.5 um). At tt this gave 22 dB at 300 kHz, 22 dB at 1 MHz, a worst of 19.1 dB over 100 kHz to 10 MHz and 60 degrees of phase margin. Two causes limited it. The reference ref follows vdd at -20 dB at 300 kHz, because pbias lags the supply and the reference pmos xm22 injects about 14 fF worth of current into the stack (found with a zero-volt source in each branch of ref); a 1 pF capacitor from supply to pbias instead of the 55 fF of xc5 brought that to -29 dB. At ss_cold the amplifier has 74 mV across xm37 (pass gate at 0.62 V, tail at 0.55 V), the loop's dc gain falls and the rejection stays at 12.5 dB. In transient the rail no longer came up in the railstart and osc runs at tt and ss_cold, because the amplifier cannot pull 2 pF on the gate down within the run.
3. The same with a 32 um pass device, and with a 0.3/6 um input pair, for more room at the pass gate. At ss_cold the loop's dc gain fell to 25 dB and the rejection to 1.3 dB, so neither was kept.

## Where this leaves the repair

The gate-to-supply capacitor only works with the Miller path from vreg to the gate removed or buffered, and then the amplifier needs its own slew current at enable and more headroom at ss_cold. The headroom is the same problem as the dropout of `rail-dropout-level.md`. The rejection and supply-step rows stay open in signoff/pending with their figures from CI.
