# Rail level against its window

The rail's level comes from three diode-connected sg13_lv nmos in series, fed by the reference current. The window for vreg is at most 0.96 V at ss_cold, so the pass device still regulates at 1.08 V, and at least about 0.62 V at ff_hot. Within it the design aimed at 0.80 to 0.85 V at tt and 27 C, falling by 1.5 to 2 mV/K, so that the rail cancels part of the ring's temperature drift (wadosc architecture, Version 2, Budgets).

At 27 C the level moves by +0.10 V at ss and -0.10 V at ff, with each corner's passives and supply (0.856 and 0.657 V against 0.756 V at tt), on top of the temperature slope. In a scan of three-diode stacks from 1 to 24 um long on an earlier reference (direct ngspice runs), the ratio of the ss_cold level to the ff_hot level fell only as the slope at tt flattened: 1.40 at -1.0 mV/K, 1.47 at -1.2 mV/K and 1.64 at -1.5 mV/K, against the window's 1.55. A slope of -1.5 mV/K or more therefore cannot meet both ends, and with both ends met tt sits below 0.80 V.

The diodes are 1.15/24 um. vreg is 0.756 V at tt, 0.944 V at ss_cold and 0.629 V at ff_hot, and falls from 0.839 V at -40 C to 0.677 V at 105 C at tt, -1.11 mV/K (`signoff sim signoff/wadosc.toml railloop` at each corner, at tt with `--at temp=-40,27,105`, and at ss_cold and ff_hot with `--at temp=27`). Longer diodes spread less but settle more slowly (`rail-start-up.md`). About 35 mV of the level at ff_hot comes from the subthreshold current of the start-up device, which a short device would not give.
