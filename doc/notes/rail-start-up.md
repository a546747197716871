# Rail start-up and the vreg-good flag

The first rail took its flag from a copy of the amplifier's fb-side current. At enable the reference current overshot to twice its value, ref rose to 1.09 V and vreg to 1.06 V, both fell back over 2 us, and good rose while vreg was still 0.3 V above its level. In a supply ramp with en tied high, good rose at vdd of 0.6 V, because vreg followed a reference that the supply had not yet let up. With fb held 0.5 V below ref in a run of the rail alone, the amplifier's output reached its low limit, the ref-side input device went into triode and the fb side took the tail current, so the flag rose all the same. When the header charged supply, the level node also rose for a few ns before the detector had a bias, and good made a pulse right after en_b fell.

The stack of three 1.15/24 um diodes charges like about 0.8 pF on the reference current alone, and its time constant grows with the square of the length. Shorter diodes settle faster but spread more over the corners (a ratio of 1.54 from ss_cold to ff_hot at 16 um against 1.49 at 24 um), which the window of 0.62 to 0.96 V does not allow.

The rail now has a reference of small devices (0.5/2 um), which settles within 0.1 us at tt, a detector that compares the bottom diode's current with a copy of the stack current (charging), and a second copy of the reference current into the stack until the bottom diode carries 0.57 of its final current. The amplifier's tail is four times larger until vreg is up. The level detector is its own pair, with the ref side's drain on supply, and its diode node is held at vdd while the rail is off. good is the nor of en_b, level_b and charging.

With these, good rose 0.56 us after en at tt, 1.69 us at ss_cold and 0.31 us at ff_hot, and 0 to 0.50 us after vdd reached 90% in the ramp (`signoff sim signoff/wadosc.toml railstart` at each corner). vreg still overshoots at enable (to about 0.93 V at tt and 1.0 V at ss_cold, where the pass device is in dropout), and returns to its level within 2 to 3 us.
