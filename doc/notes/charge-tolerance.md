# Charge tolerance for MOS logic transients

With the wells on vdd and the rails pulled down while disabled, `osc` still stopped with "timestep too small" at random buffer edges (between 2.5 and 25 us at tt). The failure moved with every change of options and sizes, and ngspice named a node that only drives gates (en or clk), which points at an internal node of a device model rather than at a node of the circuit.

The options tried at tt were reltol 1e-3 and 1e-4, abstol, vntol, gmin, rshunt, maxord 2, itl4 100, trap, KLU and a maximum step of 1 or 5 ns. Only a tighter truncation control ran through: chgtol 1e-15 (or 1e-16, or trtol 1), with reltol 1e-4 and gear. With chgtol 1e-15 every bench ran at tt, ss_cold and ff_hot (direct ngspice runs of each deck with the signoff corner headers).

`signoff/wadosc.toml` therefore sets `method=gear reltol=1e-4 chgtol=1e-15` for every simulation. The price is CPU time: a 30 us `osc` run took 29 s at ss_cold, 32 to 38 s at tt and 41 to 50 s at ff_hot, above the plan's 30 s. A larger step (tstep 5 ns or tmax 10 ns) brought the failures back, so `osc` now stops at 16 us, which still leaves more than 8 clk periods at ss_cold after the first edge. It then took 16 s at ss_cold, 22 s at tt and 26 s at ff_hot (direct ngspice runs of `benches/osc.sp` with the signoff corner headers, three at a time on this machine).
