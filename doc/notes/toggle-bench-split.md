# Run time of the toggle cases

The single `toggle` deck ran an undisturbed transient to 13 us and then nine cases from t = 0, each to between 2 and 12 us after its en edges, about 130 us of simulated time in all. It took 303 s of CPU at tt on this machine (`time signoff sim signoff/wadosc.toml toggle --corner tt`, commit b93aa2a), against 400 to 590 s a corner on the CI machine.

With chgtol 1e-16 the time step stays near 1 ns whatever the largest step allowed, so the CPU time follows the simulated time at about 2.5 to 3.5 s per us at tt. A largest step of 5 ns in place of 2 ns saved only 12% on a deck of the four blip cases (56 s against 64 s) and moved the shortest en_b pulse by 4 ps, so the decks now use 5 ns.

## Stop, alter and resume

One transient with the cases in a row was tried, each case placed from clk edges found earlier in the same run, the run paused with `stop when` and the en source changed with `alter @ven[pwl]` before `resume`. It was not adopted for two reasons.

- ngspice does not land on the corners of an altered PWL. In a test with a largest step of 5 ns the time points went from 3.0025 to 3.0075 us across a corner at 3.0003 us, also when every corner of the altered source lay in the future, while the same corner given before the run was landed on after a resume.
- A case that follows a restart must predict the next clk edge from the period. At tt the clk period moved by up to 2.3 ns from one period to the next in the first three periods after a start and by 0.3 ns in the fourth (old `toggle` run), so a blip placed 2 ns after a fall would need about four periods of waiting after every restart. That costs about as much as the rerun from t = 0 that it saves, because every case goes through a start-up in either scheme.

Pauses alone are sound. An undisturbed run paused at four clk edges gave the same edges within 3 ps as one run straight through, so the decks now pause at events to decide when a run may end.

## The decks

en rises at 0.2 us. The undisturbed run pauses at each clk edge and ends at the clk fall that comes `settle` periods after the first rise, and every case reruns from t = 0 with its en edges placed from that fall or the rise before it. The short and blip cases pause at the re-enable and end at the fall of the first clk pulse after it, and the late and before cases end `hold` after the disable. `settle` (1), `limit` (20 us, after which a run that has not seen its clk edges gives up) and `hold` (0.5 us) are parameters at the top of each deck. Apart from the cases themselves (the 0.3 us disable, the 20 ns lead and the gaps) and the en rise at 0.2 us, no time is fixed.

The tap swing at tt is steady from the first clk period, but that period differs from the steady one, by -0.13% at tt, +0.25% at ss_cold and +0.9% at ff_hot against the frequency of `osc`. `period_ns` comes from it, so the shares of the period are off by as much. A `settle` of 2 would add one period, about 3 s of CPU at tt, to every run.

The blip cases are paired so that each bench holds a gap that en_b follows at every corner. en_b followed three of the four blips at tt and ff_hot and two at ss_cold, at least one in each bench.

| Bench | Cases | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| toggle_short_late | short, late | 24 s | 26 s | 22 s |
| toggle_before | before0, before5, before10 | 29 s | 29 s | 25 s |
| toggle_blip_2_5 | blip2, blip5 | 30 s | 26 s | 23 s |
| toggle_blip_3_4 | blip3, blip4 | 25 s | 26 s | 25 s |

The times are user CPU of `time signoff sim signoff/wadosc.toml BENCH --corner CORNER --samples 0` on this machine while other simulations shared it, and include the extraction of the core and the measurement, a few seconds. They move by a third from run to run with the load. A first split with short alone and late beside the three before cases gave 36 s and then 49 s at tt for the latter, with the same figures, so short and late now share a bench.

A start-up of 5 us, as expected with a regulated ring rail, would add about 4 us to every run, and as much again to the short and blip runs, which start up a second time after the re-enable. `toggle_before` would then need about 17 us more, roughly 50 s at tt by estimate, and the benches would have to be split again.
