# Loop-gain sweep at high stage gain

With the ring NMOS widened to 2/4 um and fed from the regulated rail, the `loopgain` bench read a stage gain of 1.47 at ss_cold (`signoff sim signoff/wadosc.toml loopgain --corner ss_cold`), where the stage gain is highest. The operating point itself was sound (vreg 0.944 V, every ring node at 0.357 V). The sweep started at -100 nA, far from that point, and with a stage gain near 9 that first point failed gmin and source stepping. ngspice took it from its transient fallback, which ends off the balanced point, so the slope was again taken between two different solutions, as in the loop-gain note on the free divider.

Sweeps that started at the balanced point and went up (0 to 20 nA and 0 to 100 nA) read 9.14 and 9.13. Sweeps that started at 0 and went down failed in the same way as the first.

The bench now sweeps from 0 to 100 nA and takes the gain over the whole step. It prints no gain, and so fails, when the three ring nodes are not within 1 mV of each other with no injection. It then read 5.91 at tt, 9.13 at ss_cold and 3.71 at ff_hot.
