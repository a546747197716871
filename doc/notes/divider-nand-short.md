# Short across the divider rail

In the first run of the edge-triggered divide-by-two, clk never rose and the supply current went from 6 to 36 uA at the first buffer edge. rail_d sat at 0.96 V and one node of the flip-flop at 0.15 V.

One NAND2 of the flip-flop had been written with its two NMOS in parallel, which made it a NOR pull-down against a NAND pull-up, a path from rail_d to vss whenever the inputs disagreed.

The two NMOS were put in series. The divider then toggled on every rising edge of sq_b.
