# Rail start at the crossings

The crossings had never judged the rail's start: sweeps/crossings.toml still called railstart's script with two of its three files, so the script stopped on its arguments at every crossing and signoff counted the rows as errors. With the zero-current file passed as well (make crossings at 9202175), the start misses its 3 us at four crossings.

At ss, 1.08 V, 105 C, in the 1 us supply ramp with en tied high, pbias falls at about 65 mV/us from 1 us on, because the start-up current, a copy of the 0.15/70 um pmos xm70, is small there (about 10 nA by a square-law estimate, not simulated). The reference stays near a sixth of its current until about 3 us, and at the end of the 5 us run it had reached three quarters with good still low. From the zero-current release, good and vreg took 3.10 us at ff, 1.08 V, 105 C and 3.26 us at ff, 1.32 V, 105 C with slow passives. After the ramp they took 3.56 us at sf, 1.32 V, 105 C. In the ramp, vreg overshoots its level by 132 to 317 mV at the fast crossings at 1.32 V and by 157 mV at ff_hot, where no row holds it.

Two xm19 in series at 2.4/2 um each, twice the strength of the one device, were tried in a scratch copy at the same crossings. ss, 1.08 V, 105 C still did not settle within the run, and the overshoot after the zero-current release at ss_cold rose from 26 to 100 mV, so the device was left as it is. The start is listed in signoff/pending.
