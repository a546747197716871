# Rail supply rejection

The rail passes fast supply changes to vreg. The closed-loop rejection from vdd to vreg at tt is 34 dB at 10 kHz, 16 dB at 100 kHz, 7.7 dB at 300 kHz, 1.3 dB at 1 MHz and 11 dB at 10 MHz, against the 20 dB of the rail_rejection row. The Miller capacitor xc3 holds the pass gate to vreg above the loop's unity gain (0.69 MHz), so the pass device sees the whole supply step on its gate-source voltage.

The runs below were made outside CI on a scratch copy of the netlist at 65dab76, with `signoff sim` at one corner, and a closed-loop ac deck (railloop with the break shorted and the ac source on vdd). None of the changes is in the netlist.

## Attempts

1. A capacitor from the pass gate to vdd beside the Miller capacitor. With 1 to 4 pF (cap_cmim 26 to 52 um square) the rejection at 1 MHz rose from 1.3 to 10.5 dB, but stayed at 7 dB at 300 kHz and 15 dB at 100 kHz. Smaller Miller capacitors (170 and 85 fF) with a quarter or half of the amplifier's tail current kept the unity gain but gave at best 13 to 15 dB at 300 kHz. Below the unity gain the pass gate follows vreg through xc3 rather than vdd, so vreg follows vdd with the transconductance of the pass device scaled by Cm/(Cm + Cgate), about 11 uS against the core's 6.7 uS load at tt. A ratio small enough for 20 dB would need about 70 pF on the gate.
2. Compensation at the pass gate alone: no Miller capacitor, 2 pF from the gate to vdd, 1 pF of decoupling instead of 1.9 pF and a quarter of the tail current (xm32 0.5 um). At tt this gave 22 dB at 300 kHz, 22 dB at 1 MHz, a worst of 19.1 dB over 100 kHz to 10 MHz and 60 degrees of phase margin. Two causes limited it. The reference ref follows vdd at -20 dB at 300 kHz, because pbias lags the supply and the reference pmos xm22 injects about 14 fF worth of current into the stack (found with a zero-volt source in each branch of ref); a 1 pF capacitor from supply to pbias instead of the 55 fF of xc5 brought that to -29 dB. At ss_cold the amplifier has 74 mV across xm37 (pass gate at 0.62 V, tail at 0.55 V), the loop's dc gain falls and the rejection stays at 12.5 dB. In transient the rail no longer came up in the railstart and osc runs at tt and ss_cold, because the amplifier cannot pull 2 pF on the gate down within the run.
3. The same with a 32 um pass device, and with a 0.3/6 um input pair, for more room at the pass gate. At ss_cold the loop's dc gain fell to 25 dB and the rejection to 1.3 dB. The cause was the device model, not the circuit: a single 32 um finger of sg13_lv_pmos carries about a sixth of the current of a 16 um finger at the same bias (`wide-single-finger-pmos.md`), so the gate went lower instead of higher. With the 32 um device drawn as two fingers (ng=2) the gate rose by about 25 mV at ss_cold and the loop's dc gain was 56 to 59 dB at tt, ss_cold, ff_hot and ff, 1.32 V, -40 C.
4. The reference's share, on the gate-compensated loop with the level of `rail-dropout-level.md` (attempt 3). An ac profile of the closed loop showed the gate following vdd within 39 to 46 dB from 10 kHz to 3 MHz, and ref following vdd at -21 dB at 100 kHz, -19 dB at 300 kHz and -20 dB at 1 MHz at tt. vreg follows ref below the loop's unity gain (0.25 to 0.4 MHz), so the rejection was 15 to 19 dB at tt and 10 to 12.6 dB at ss_cold at its worst, near 300 to 500 kHz. Zero-volt sources in each branch of ref showed the current of xm22 moving 16.7 nA per volt of vdd at 100 kHz (21% of its 80 nA), because pbias lags the supply, and the reference current itself moving about 10% per volt. A 1 pF supply-to-pbias capacitor and a 1 um cascode xm16 (less junction on pbias) gained 2 to 3 dB. With the three-diode stack, whose level moves only with the logarithm of the current, the same 1 pF gave ref at -29 dB at 300 kHz and a worst of 20.2 dB at tt.

The start was also tried with the gate capacitor. The gate has to move about 0.45 V on 2 to 2.4 pF. With the normal tail current the rail did not come up within the 4 us run. With the start boost raised to about 2 uA the boosted loop's unity gain lies far above the output pole, and vreg overshot by 324 to 365 mV at tt while good waited.

## Where this leaves the repair

The gate-to-supply capacitor only works with the Miller path from vreg to the gate removed, and then three things remain. The reference and the current into the stack have to reject the supply to about -26 dB up to twice the loop's unity gain at every corner, which the present reference does not do above 100 kHz. The gate needs a start that moves it to its level without a high-gain boosted loop, for example a replica of the pass device that sets the gate while the stack charges. And the amplifier needs more room at ss_cold, which the lower level of `rail-dropout-level.md` and a pass device drawn in 16 um fingers give. The rejection and supply-step rows stay open in signoff/pending with their figures from CI.
