# Rail level at the slow and cold end

vreg is set by the stack xm23 to xm25, three diode-connected long nmos at the reference current. The stack tracks the ring nmos, which is what keeps the stage gain at ff_hot, but it also gives the highest level where the pass device has the least room. At tt, ss_cold and ff_hot the levels are 0.756, 0.944 and 0.639 V (`signoff sim signoff/wadosc.toml railloop`), and at ss, 1.08 V, -40 C with fast passives 0.982 V, where the rail is in dropout. There the amplifier's input pair xm37 has 55 to 80 mV across it, the loop's dc gain is 20 dB and vreg moves 31 mV over the supply range. The stage gain has room at the slow end (9.1 at ss_cold) and little at the fast end (3.8 at ff_hot against 3).

The runs below were made outside CI on a scratch copy of the netlist at 65dab76 with `signoff sim` (operating point and railloop at tt, ss_cold, ff_hot and the crossing). None of the changes is in the netlist.

## Attempts

1. The bottom diode xm25 replaced by an rhigh of 5.6 to 5.8 Mohm (w 0.5 um, l 61 um, 32 or 33 segments). Its drop is the reference current times a resistor of the same kind as the reference's own, so it is proportional to absolute temperature and does not follow the passives corner. vreg became 0.744, 0.878 and 0.738 V at tt, ss_cold and ff_hot and 0.916 V at the crossing. vreg_line rose to 16 mV at ff_hot, because the resistor passes the reference current's supply dependence linearly. That dependence came from the start-up device xm19, whose subthreshold current at ff_hot adds 8% to the reference and moves with its drain voltage. Two xm19 in series brought the ff_hot line change to 7 to 8 mV. In transient good never rose, because xm27 and xm84 mirror the bottom diode of the stack to judge the charging, and a resistor there holds no mirror voltage.
2. The resistor in the middle of the stack instead (xm24 replaced), keeping xm25 for the mirror. vreg became 0.728, 0.858 and 0.660 V, 0.902 V at the crossing. The timed extra charge of the stack, sized for three diodes, no longer matched, and railstart's runs at tt, ss_cold and ff_hot never settled within 2% inside the run.

## Where this leaves the repair

A level proportional to absolute temperature in the stack fixes the slow and cold end and raises the fast and hot end, which the stage gain welcomes. It moves the frequency's temperature drift the wrong way (the rail would fall about 0.3 mV/K instead of 1.1 mV/K), and the stack's start needs its timed charge and its charged detector resized with it. vreg_v and vreg_line hold at the three sign-off corners, and the crossing is listed in signoff/pending.
