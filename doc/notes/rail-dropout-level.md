# Rail level at the slow and cold end

vreg is set by the stack xm23 to xm25, three diode-connected long nmos at the reference current. The stack tracks the ring nmos, which is what keeps the stage gain at ff_hot, but it also gives the highest level where the pass device has the least room. At tt, ss_cold and ff_hot the levels are 0.756, 0.944 and 0.639 V (`signoff sim signoff/wadosc.toml railloop`), and at ss, 1.08 V, -40 C with fast passives 0.982 V, where the rail is in dropout. There the amplifier's input pair xm37 has 55 to 80 mV across it, the loop's dc gain is 20 dB and vreg moves 31 mV over the supply range. The stage gain has room at the slow end (9.1 at ss_cold) and little at the fast end (3.8 at ff_hot against 3).

The runs below were made outside CI on a scratch copy of the netlist at 65dab76 with `signoff sim` (operating point and railloop at tt, ss_cold, ff_hot and the crossing). None of the changes is in the netlist.

## Attempts

1. The bottom diode xm25 replaced by an rhigh of 5.6 to 5.8 Mohm (w 0.5 um, l 61 um, 32 or 33 segments). Its drop is the reference current times a resistor of the same kind as the reference's own, so it is proportional to absolute temperature and does not follow the passives corner. vreg became 0.744, 0.878 and 0.738 V at tt, ss_cold and ff_hot and 0.916 V at the crossing. vreg_line rose to 16 mV at ff_hot, because the resistor passes the reference current's supply dependence linearly. That dependence came from the start-up device xm19, whose subthreshold current at ff_hot adds 8% to the reference and moves with its drain voltage. Two xm19 in series brought the ff_hot line change to 7 to 8 mV. In transient good never rose, because xm27 and xm84 mirror the bottom diode of the stack to judge the charging, and a resistor there holds no mirror voltage.
2. The resistor in the middle of the stack instead (xm24 replaced), keeping xm25 for the mirror. vreg became 0.728, 0.858 and 0.660 V, 0.902 V at the crossing. The timed extra charge of the stack, sized for three diodes, no longer matched, and railstart's runs at tt, ss_cold and ff_hot never settled within 2% inside the run.

3. The resistor at the bottom of a two-diode stack, with the sources of the bottom diode and of its detector copies xm27 and xm84 on the resistor, so that the detector still mirrors the bottom diode. With the stack current as built and 3.3 Mohm (b=17) the levels were 0.751, 0.886 and 0.749 V at tt, ss_cold and ff_hot and 0.924 V at the crossing, and with twice the stack current (xm22 3 um, with its copies xm26, xm30 and xm72 scaled) and 2.8 Mohm they were 0.756, 0.876, 0.721 and 0.920 V, and 0.62 V at ff, 1.32 V, -40 C. vreg_line was 3.9 mV at tt and 4.9 mV at ss_cold with the gate-compensated amplifier of `rail-supply-rejection.md`. Two things broke the start. The stack now settles through its incremental resistance, the resistor plus 2nVt/I, which is more than twice that of three diodes, so good came 0.5 to 1 us later (3.0 to 3.6 us in the worst runs). And ref follows the reference current linearly through the resistor, so the reference's own overshoot at enable, about 20% for about 2 us, reached vreg: it peaked 145 to 163 mV above its level at tt and ss_cold. A longer start-up device xm19 (0.3/4 um, with xm71 0.3/8 um), which cut the supply-dependent leakage of `rail-line-regulation.md`, also slowed the reference's start, and two xm19 in series at twice the width kept the start.

## Where this leaves the repair

A level proportional to absolute temperature in the stack fixes the slow and cold end and raises the fast and hot end, which the stage gain welcomes. It moves the frequency's temperature drift the wrong way, because the rail then falls more slowly with temperature (the drift bench was not run on these variants). It needs a reference whose current does not overshoot at enable, or a filter between the stack and the amplifier that the start bypasses, and the timed charge and detector sized for the new stack. A resistor between vreg and the amplifier's fb input, with a copy of the reference current drawn from that input, would add the same term to vreg without putting it in the stack, and would also lower the amplifier's input level by the same amount, which gives the pass gate room at ss_cold. It was not tried. vreg_level and vreg_line hold at the three sign-off corners, and the crossing is listed in signoff/pending.
