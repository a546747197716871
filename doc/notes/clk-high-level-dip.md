# Dip in the clk high level

In the `osc` bench the high level of clk dropped for about half a nanosecond in the middle of every high phase, by 87 mV at tt (`signoff sim signoff/wadosc.toml osc --corner tt --samples 0`) and by about 150 mV at ff_hot. The output PMOS of the buffer took its source from rail_d, the logic rail, which sags through its 1/0.5 um header while the divider's other latch switches in mid high phase. The driver's input state_b stays at 0 V meanwhile, so clk followed rail_d down.

The output driver now has its own rail, rail_o, with a header of the same size as the logic header and its own pull-down, both gated by en_b. Nothing but the driver draws from rail_o, so the latch edges no longer reach clk. The clamp still holds clk low while the macro is disabled, because rail_o is pulled to vss with the other switched rails.

The largest drop of clk below vdd in the measured high phases, from 5 ns after each rise to 5 ns before each fall, is now 0.21 mV at tt, 0.07 mV at ss_cold and 0.31 mV at ff_hot (figure `clk_dip_mv` of `osc`, same command per corner). The running current at tt went from 6.487 to 6.490 uA, and the disabled current at ff_hot from 30.2 to 31.0 nA (`signoff sim signoff/wadosc.toml off --corner ff_hot`).
