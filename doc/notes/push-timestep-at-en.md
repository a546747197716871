# push stopped at the en pin

In a clean-clone `.ci/run` at commit bfe37e4 the push bench stopped in its 1.08 V run at tt with 'Timestep too small' at 1.80 us, at node en, so the stretch row pushing was printed as not measured. The same failure came back in `signoff sim signoff/wadosc.toml push --corner tt` on that netlist. The bench drives en through 1 kOhm, and en had no wire load in the top-level netlist, so nothing but that resistance and the input gates of the enable block loaded the node. Why the step collapsed there was not traced further.

The top level now carries a 2 fF wire estimate on en, as it does on every other net between the blocks. With it the bench ran through and gave 1.25 %/V at tt, against the 0.59 %/V reported for the rail before its start and brown-out changes.
