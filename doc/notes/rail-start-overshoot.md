# Rail start without overshoot

After enable, vreg peaked 184 mV above its level at tt, 50 mV at ss_cold and 391 mV at ff_hot, good rose while it was still high, and the first clk period was 3.2% short at tt (`signoff sim signoff/wadosc.toml osc --corner tt` and railstart at each corner, before this change).

Runs of the rail alone with a resistive load showed three sources. The doubled charging current (xm30) was cut by a current comparator whose output moves on a few nA, so it tripped about 0.3 us after its threshold, and it watched the bottom diode while the top of the stack leads by 0.2 to 0.3 us. Even an ideal cut at 96% of the final ref left the top 15 to 40 mV high. The reference itself starts with pbias at vss when the header turns on, so for a few hundred ns every copy of pbias carries several times its current, and the stack and the extra current take that charge with them. Without any extra current vreg did not overshoot, but it took 2.8 us at ss_cold to come within 2%.

The extra current now stops on a timer whose current is also a copy of pbias, so the charge it adds is set by xc6 and the ratio of xm30 to xm72 and not by the reference's transient. It is about half of what the stack holds, so the stack comes up from below. xc5 holds pbias near supply while the header turns on. The flag's comparator copies the bottom diode at its own size, which keeps its ratio within a few % over the corners (0.90 to 0.92 with equal devices, against 0.58 to 0.65 with the narrow copy), so it can be set to about two thirds of the stack current.

With the change, vreg peaks 6.9, 23.1 and 12.0 mV above its level after enable at tt, ss_cold and ff_hot, and the first clk period is +0.12%, -0.53% and +0.28% off the settled period (railstart and osc at each corner). At ss_cold most of what is left comes from the reference's own start, whose current rises 20% above its final value and takes about 2 us to come back.

A 1 pF capacitor from the pass gate to vdd, tried in a scratch copy, makes the loop itself overshoot while the gate slews. vreg then peaks 49, 91 and 74 mV above its level after enable, and the rows still hold.
