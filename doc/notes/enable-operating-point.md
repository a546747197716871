# Enable latch without an operating point at ss_cold

The first enable block was built from ratioed latches, with weak PMOS pull-ups (0.15/1 um) against stacks of three NMOS, an arm latch and a run latch. With en low at ss_cold, the operating point of the disabled macro failed: gmin stepping and source stepping both failed, and the transient operating point ended with every node at NaN, so the `off` bench gave no figure.

The latches had more than one stable state with en low and clk clamped, and the weak pull-ups left nodes that only leakage defined at -40 C.

The block was redrawn as two set-dominant NOR latches. The master follows en while clk is high. The run latch is set at once by en and cleared when the master is low while clk is low, or by the time-out. The master is also cleared by run_n, so the disabled state has one operating point. The `off` bench at ss_cold and ff_hot then solved its operating point without stepping (direct ngspice runs of `benches/off.sp` with the signoff corner headers).
