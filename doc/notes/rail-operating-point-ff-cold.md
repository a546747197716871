# Rail operating point at fast and cold

At ff, 1.32 V, -40 C ngspice does not find the running dc point of the macro with the rail. Its dynamic and true gmin stepping and its source stepping all fail, and it falls back to a transient operating point. In railloop that fallback leaves fb cut off from vreg behind the 1 TH loop break, so the run reports vreg at 1.31 V and a line change of 2 mV (make crossings at 9202175). loopgain's dc sweep finds the ring off its balanced point and prints no gain. The osc, powerup and railstart runs at the same crossing start from the disabled state, come up and run normally (1.23 MHz, vreg ripple 3.7 mV), and an operating point of the same netlist with fb joined to vreg directly gave vreg at 0.728 V. The stage characterization of `make sweeps` stops at ff, 1.2 V, -40 C the same way (run at 32d4f0e, whose netlists and benches are those of dad734b).

Nodesets of the amplifier's nodes were added to benches/rail_running.inc and taken out again, because each set mended some runs and broke others. The gate at vdd less 0.35 V, the mirror at vdd less 0.3 V, the tail at 0.45 V and the two stack nodes at their tt levels brought railloop's operating point at ff, 1.32 V, -40 C to 0.728 V (its supply sweeps still stopped there) and the stage sweep at ff, 1.2 V, -40 C through, but then the stage sweeps at ss, 1.2 V and 10 and 27 C stopped instead (make sweeps at 7e6d292, with the nodesets of 48f11f9). The gate at vdd less 0.4 V and the tail alone passed those four stage sweeps, and railloop at ff, 1.32 V, -40 C fell back to vreg at 1.31 V again. CI's corners gave the same figures with and without them (.ci/run at 48f11f9 and at dad734b).

A start from a transient run of the disabled state, as osc does, or a dc point solved with the loop closed and then opened for the ac run, would not depend on such guesses.
