# Loop-gain bench on a free divider

In the first whole sign-off run the `loopgain` bench read a stage gain of -3.45 at tt, where a run of the same deck had read 4.90 before. The operating point of the first sweep point had failed gmin and source stepping and was taken from ngspice's transient fallback, which left the ring away from its rest point, so the slope was taken between two different solutions.

At the rest point q1 equals q2, so the pair, the level restore and the inverters sit at their balanced points, and the divide-by-two behind them was free because en_d was tied high. A latch fed from mid-level inputs has no single operating point.

The bench now ties en_d low, which holds the divider in reset without touching the ring or the pair. The operating point then solved without stepping at tt, ss_cold and ff_hot, with gains of 4.90, 6.16 and 3.42 (direct ngspice runs of `benches/loopgain.sp` with the signoff corner headers).
