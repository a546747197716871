# Wide single-finger pmos in the kit's model

A pass device of 32/1 um written as one finger (sg13_lv_pmos w=32u l=1u) carried about a sixth of the current of a 16/1 um finger at the same bias, where twice the current was expected. In a dc sweep of the gate at a source of 1.2 V and a drain of 0.755 V at tt, the 16 um finger gave 3.63 uA at a gate of 0.80 V, the 32 um single finger 0.55 uA, the same 32 um as four fingers (ng=4) 7.76 uA, and an 8 um finger 1.94 uA (a plain ngspice run of the kit's tt library). In the rail the single 32 um finger pulled the pass gate down by 76 mV at tt instead of up, and at ss_cold the amplifier's input device went into triode.

Devices wider than 16 um per finger are therefore written with ng so that each finger stays at 16 um or less. The rail's pass device is one 16 um finger.
