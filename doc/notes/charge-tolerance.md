# Charge tolerance for MOS logic transients

With the wells on vdd and the rails pulled down while disabled, `osc` still stopped with "timestep too small" at random buffer edges (between 2.5 and 25 us at tt). The failure moved with every change of options and sizes, and ngspice named a node that only drives gates (en or clk). The same failure came from the divide-by-two alone, a six-NAND flip-flop on an ideal supply clocked by a sine through 1 kOhm, within 5 us at tt, and from a transmission-gate flip-flop built for comparison. A NAND SR latch, a NAND3 and an inverter chain ran through 30 us. The trouble is therefore the regenerative edge of a flip-flop with the kit's MOS models, not a node of this circuit.

The options tried at tt were reltol 1e-3 and 1e-4, abstol, vntol, gmin, rshunt, maxord 2, itl4 100, bypass off, trap, KLU and a maximum step of 1 or 5 ns. Only a tighter truncation control ran through (chgtol, or trtol 1). With chgtol 1e-15, the first whole sign-off run still lost 8 of 60 `osc` runs (6 of the 20 mismatch samples at ss_cold, 2 at tt) and the `timeout` run at ss_cold. Those nine decks all ran through with chgtol 1e-16, as did 24 runs of the two flip-flops at tt, ss_cold and ff_hot with four clock frequencies and a step of 2 or 5 ns, where chgtol 1e-15 lost 3 of 8.

`signoff/wadosc.toml` therefore sets `method=gear reltol=1e-4 chgtol=1e-16` for every simulation. To keep one `osc` run within 30 s of CPU, `osc` stops at 14 us with a 5 ns step, which still leaves 6 clk periods after the first edge at ss_cold. It then took 16 s at ss_cold, 23 s at tt and 27 s at ff_hot (direct ngspice runs of `benches/osc.sp` with the signoff corner headers), and the frequency moved by less than 0.1% against a 2 ns step.

With the regulated rail, which adds its own devices to every time point, one `osc` run of 14 us took 46 to 61 s of CPU, and `osc` now enables at 0.5 us and stops at 12.5 us (`signoff sim signoff/wadosc.toml osc` at tt, ss_cold and ff_hot). A max step of 10 or 20 ns saved little, because most time points fall on the buffer's switching events, and KLU and a looser abstol saved nothing; reltol 1e-3 stopped the run.
