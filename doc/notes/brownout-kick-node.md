# Kick node below vss in a supply sag

With en tied high and vdd falling from its corner value to 0.6 V in 1 us, the kick node went to -565 mV at tt, -474 mV at ss_cold and -564 mV at ff_hot, which forward-biases the reset's drain junction (`signoff sim signoff/wadosc.toml railstart_brownout --corner CORNER` on the netlist of commit dd38549).

Two steps pulled it down. While vdd fell, en_d followed it, and the kick capacitor discharged through the long NMOS pair and rhigh, about 1 Mohm, so the node sat at -106 mV at tt, -119 mV at ss_cold and -103 mV at ff_hot before anything switched (direct ngspice runs of the same deck with more nodes saved). Then the level detector cleared good, 0.7 us into the sag at tt and 1.8 us at ss_cold, while en_b stayed low. en_d fell within 1 ns (8 ns at ss_cold) with the reset off and the pair turning off, and the node took most of that swing.

The kick cell now holds the node at vss while running. xm4 pulls the kick node to vss, and its gate (hold) follows en_d through 1 Mohm and 200 fF, so it is on while the macro runs and for about 0.2 us after en_d falls. xm5 keeps hold low until the kick node is below about 0.3 V, so the kick itself is unchanged (the node falls from its peak to 0.45 V in 0.191 us at tt, 0.200 us at ss_cold and 0.198 us at ff_hot, as before within 1 ns). xm6 clears hold on every rise of en_b, so the kick after a disable or a blip is not shunted. After en_d falls with good, hold is below 0.1 V within 0.75 us, and the next kick is whole.

The same bench now gives the following (`signoff sim signoff/wadosc.toml railstart_brownout --corner CORNER` at commit dd7ce88).

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| brownout_kick_min_v (V) | -0.0196 | -0.0220 | -0.0382 |
| brownout_shortest_high_pct (%) | 49.06 | 49.56 | 49.23 |
| brownout_clk_back_us (us) | 0.018 | 1.238 | 0.235 |

The ring kept running at 0.6 V in these runs, but good fell, so the divider was held and clk restarted on a fresh kick once good returned. clk restarts before vdd is back at 90% at tt, which is why the restart time there is a small part of a period. A clk pulse is still cut when good falls during the sag (37 ns at ff_hot), which the bench leaves out because it ends before vdd is back in range.

Holding good for each enable and clearing it only on a rise of en_b was also considered. It leaves the first step of the dip in place, and a rail that drops would restart with the divider free and without a kick. A second reset driven from the enable block needs a new net between the two blocks and also leaves the first step.

The first repair put a schmitt trigger on the charging detector's output, so that good could not chatter while the slow charging node crossed back. The start-up change of `rail-start-overshoot.md` removed it. The detector now has its own hysteresis: once filled rises, xm83 adds the current of xm84, a mirror of the stack's bottom diode, to the pull-down of filling, so filled falls only when the stack current drops well below the level at which it rose. good made one fall and one rise in every sag run that saved it, with and without the trigger.
