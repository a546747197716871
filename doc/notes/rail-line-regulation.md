# Rail reference moving with the supply

The first rail, with a plain beta multiplier (xm13 and xm15 of today's netlist without the cascode xm16), moved vreg by 7.7 mV at tt, 7.3 mV at ss_cold and 12.3 mV at ff_hot over vdd 1.08 to 1.32 V, against the 10 mV budget. The amplifier's own share was under 0.7 mV. The reference current rose 3.5% over the range and the stack of diodes followed it.

The drain of the degenerated device followed vdd through the pbias diode, while the diode-connected device beside it stayed at its gate voltage, and the mirror ratio of the loop moved with that difference. A longer channel for every device of the reference only brought the current change down to 2.2%.

xm16 now holds the drain of xm15 at the level of xm13, from a second diode (xm14) stacked on xm13. The current then moved 0.3 to 0.4% and vreg 1.5 to 2.3 mV. The same runs showed that the start-up device xm19 adds a supply-dependent share to the reference at ff_hot (its subthreshold current at a drain of 1 V), which a short device removes and a long narrow one keeps. These were direct ngspice runs of the rail with the extracted core and the buffer as load, with the signoff corner headers.

In the netlist as built, with the small fast reference devices of `rail-start-up.md`, the figure is 2.28 mV at tt, 3.60 mV at ss_cold and 3.97 mV at ff_hot (`signoff sim signoff/wadosc.toml railloop --corner tt`, and at ss_cold and ff_hot). Longer pmos mirrors brought it to 1.8, 2.3 and 3.6 mV, but slowed the reference enough that vreg overshot to 1.15 V at enable and needed more than 3 us to settle, so they were not kept.
