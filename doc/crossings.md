# Crossings

Sign-off runs wadosc at tt, ss_cold and ff_hot, which pair the slow devices with the low supply, the cold end and the slow passives, and the fast devices with the high supply, the hot end and the fast passives. The ranges of the specification also allow the crossings below, where the gain, the frequency, the tail headroom, the time-out, the start-up or the ring rail can be worse than at any of the three corners. They run outside CI from `sweeps/crossings.toml`, by `make crossings`, which calls `signoff run sweeps/crossings.toml -j 3`. Two more corners, ss and ff at 1.2 V and 27 C, carry the temperature drift of the slow and fast process, which the drift deck sweeps itself from -40 to 105 C.

## Corners

| Corner | Process | vdd (V) | Temperature (C) | res, cap, hbt | Probes |
|---|---|---|---|---|---|
| ss_hot | ss | 1.08 | 105 | wcs | slow devices at the hot end |
| ff_hot_low | ff | 1.08 | 105 | bcs | the lowest stage gain (DR1, DR25) |
| ff_cold | ff | 1.32 | -40 | bcs | the shortest time-out |
| ss_cold_fast_passives | ss | 1.08 | -40 | bcs | slow transistors against fast passives, the highest vreg |
| ff_hot_slow_passives | ff | 1.32 | 105 | wcs | fast transistors against slow passives, the lowest vreg |
| fs_cold | fs | 1.08 | -40 | typical | PMOS against NMOS balance of the buffer |
| sf_hot | sf | 1.32 | 105 | typical | PMOS against NMOS balance of the buffer |
| ss | ss | 1.2 | -40 to 105 in the deck | wcs | temperature drift of the slow process |
| ff | ff | 1.2 | -40 to 105 in the deck | bcs | temperature drift of the fast process |

## Rows

The configuration carries the benches osc, loopgain, tail, timeout, powerup, railloop, railstart, railstart_brownout and drift of `signoff/wadosc.toml`, with the same library, netlists (the core extracted from its layout) and simulator options, and rows of its own with the limits of the locked and project rows. Every row but drift holds at the seven crossings, and drift at ss and ff. It includes no locked limits file, because the locked corners and rows would be added to its own.

| Row | Figure | Limit |
|---|---|---|
| freq | osc.freq_mhz | 0.5 to 1.8 MHz |
| first_edge | osc.first_edge_us | at most 20 us |
| duty | osc.duty_pct | 40 to 60% |
| first_period | osc.first_period_pct | -1 to 1% |
| vreg_ripple | osc.vreg_ripple_mv | at most 10 mV |
| clk_dip | osc.clk_dip_mv | at most 30 mV |
| stage_gain | loopgain.stage_gain | at least 2.5 |
| tail_headroom | tail.margin_mv | at least 50 mV |
| timeout | timeout.timeout_us | 2 to 10 us |
| powerup_first_edge | powerup.first_edge_us | at most 20 us |
| powerup_shortest_high | powerup.shortest_high_pct | at least 40% |
| rail_phase_margin | railloop.pm_deg | at least 45 degrees |
| rail_gain_margin | railloop.gm_db | at least 10 dB |
| vreg_level | railloop.vreg_v | at most 0.96 V |
| vreg_line | railloop.vreg_line_mv | at most 10 mV |
| rail_rejection | railloop.rejection_worst_db | at least 20 dB |
| rail_start_enable | railstart.enable_good_us | at most 3 us |
| rail_start_powerup | railstart.powerup_good_us | at most 3 us |
| rail_start_zero | railstart.zero_good_us | at most 3 us |
| brownout_kick | railstart_brownout.brownout_kick_min_v | at least -0.1 V |
| brownout_shortest_high | railstart_brownout.brownout_shortest_high_pct | at least 40% |
| brownout_clk_back | railstart_brownout.brownout_clk_back_us | at most 20 us |
| drift (stretch) | drift.drift_pct | -2 to 2% |

The duty comes from one run at each crossing, without the 20 mismatch samples of the locked duty row.

## Lock check

`signoff validate sweeps/crossings.toml` reads the file as valid and runs no check, so it says nothing about the lock. In a run the lock check passes: the project's copies of the two locked limits files equal the lock, and signoff notes that the configuration includes no locked limits file, so its limits are its own. A configuration outside `signoff/` without locked limits therefore does not fail the lock check, and none of its rows is compared with the locked file.

## Results

The figures below come from one run of `make crossings JOBS=4` (`signoff run sweeps/crossings.toml -j 4`) on commit 9202175, with the drawn core extracted (`parasitics = "c"`) and the other blocks as schematic netlists. The verdict was SIGNOFF FAIL. The spec check took 550 s on 4 cores. The table that signoff writes labels every row "schematic", because only the core has a layout. The run's own decks (build/signoff/crossings/spec/*/*/cells.spice) hold the extracted core. The failures are listed below the table and in signoff/pending.

| Figure | ss_hot | ff_hot_low | ff_cold | ss_cold_fast_passives | ff_hot_slow_passives | fs_cold | sf_hot |
|---|---|---|---|---|---|---|---|
| frequency (MHz) | 0.866 | 1.523 | 1.232 | 1.293 | 0.859 | 0.910 | 1.117 |
| first edge after enable (us) | 3.27 | 1.85 | 1.93 | 2.40 | 1.83 | 2.75 | 2.01 |
| duty (%) | 49.96 | 49.95 | 49.98 | 49.94 | 49.98 | 49.97 | 49.97 |
| first period against the settled period (%) | +0.47 | +0.74 | -0.76 | -0.03 | -0.19 | -0.56 | +0.21 |
| vreg ripple (mV) | 3.53 | 1.17 | 3.70 | 4.60 | 2.57 | 5.30 | 1.83 |
| clk dip (mV) | 0.20 | 0.31 | 0.32 | 0.11 | 0.29 | 0.16 | 0.28 |
| stage gain (V/V) | 4.82 | 3.73 | none | 8.09 | 3.96 | 7.76 | 4.42 |
| tail margin (mV) | 140 | 141 | 75 | 132 | 100 | 100 | 124 |
| time-out (us) | 7.12 | 4.00 | 2.03 | 3.94 | 3.55 | 3.63 | 3.78 |
| power-up first edge (us) | 2.93 | 0.65 | 0.39 | 1.86 | 0.78 | 2.41 | 0.90 |
| power-up shortest high (%) | 49.9 | 48.9 | 48.1 | 49.9 | 48.3 | 49.8 | 49.0 |
| rail phase margin (degrees) | 70.7 | 72.5 | 77.4 | 80.7 | 70.8 | 76.4 | 71.3 |
| rail gain margin (dB) | 23.9 | 24.2 | 26.5 | 24.4 | 24.0 | 26.3 | 24.0 |
| rail loop dc gain (dB) | 47.1 | 46.5 | 54.7 | 20.4 | 49.5 | 52.4 | 49.2 |
| vreg at the dc point (V) | 0.765 | 0.631 | 1.311 | 0.982 | 0.542 | 0.780 | 0.737 |
| vreg change over 1.08 to 1.32 V (mV) | 3.6 | 7.8 | 2.0 | 31.1 | 8.9 | 2.1 | 3.9 |
| worst rejection, 10 kHz to 10 MHz (dB) | 0.80 | 1.09 | 0.66 | 1.17 | 0.94 | 0.55 | 0.87 |
| en to good and vreg within 2% (us) | none | 1.50 | 1.72 | 1.90 | 1.74 | 2.08 | 1.43 |
| vdd at 90% to good and vreg within 2% (us) | none | 2.23 | 2.03 | 2.20 | 2.30 | 2.52 | 3.56 |
| zero-current release to good and vreg within 2% (us) | none | 3.10 | 2.28 | 1.90 | 3.26 | 2.61 | 2.12 |
| vreg overshoot in the supply ramp (mV) | none | 2 | 132 | 10 | 317 | 10 | 163 |
| kick node in a brown-out (mV) | -17 | -4 | -35 | -16 | -39 | -11 | -25 |
| shortest clk high after a brown-out (%) | 49.3 | 49.5 | 48.8 | 49.9 | 48.9 | 49.0 | 49.2 |
| vdd back at 90% to the next clk rise (us) | 0.86 | 0.39 | 0.30 | 2.02 | 0.27 | 0.13 | 0.43 |

The drift at 1.2 V, from the same run, was +11.95% at ss and +14.43% at ff, the largest deviation from 27 C over -40 to 105 C, against the stretch row of 2%.

These rows are not met at the crossings, and each stands in signoff/pending:

- The rail's rejection is at most 1.2 dB at every crossing, as at the three corners (doc/notes/rail-supply-rejection.md).
- At ss, 1.08 V, -40 C with fast passives vreg sits at 0.982 V in dropout, the rail loop's dc gain is 20 dB and vreg moves 31 mV over the supply range (doc/notes/rail-dropout-level.md).
- At ff, 1.32 V, -40 C the dc operating points of railloop and loopgain are not the running state: railloop finds vreg at 1.31 V, and loopgain finds the ring off its balanced point and prints no gain. The osc, powerup and railstart runs at the same crossing start and run normally (1.23 MHz, vreg ripple 3.7 mV), and an operating point of the same netlist with fb joined to vreg directly, outside this run, gave vreg at 0.728 V. ngspice's gmin and source stepping fail there, and the transient operating point it falls back to leaves fb cut off from vreg behind railloop's loop break. Nodesets of the amplifier's nodes, tried after this run, mended railloop's operating point or the stage sweep of `make sweeps` at one point and broke it at others, so none was kept (doc/notes/rail-operating-point-ff-cold.md).
- The rail's start misses its 3 us at four crossings. At ss, 1.08 V, 105 C, in the 1 us supply ramp of railstart with en tied high, the reference's start-up current (a copy of the long pmos xm70, weak at the slow and hot end) pulls pbias down at about 65 mV/us, the reference stays near a sixth of its current for about 2.5 us, and at the end of the 5 us run it had reached three quarters and good had not risen. From the zero-current release, good and vreg took 3.10 us at ff, 1.08 V, 105 C and 3.26 us at ff, 1.32 V, 105 C with slow passives, and after the supply ramp 3.56 us at sf, 1.32 V, 105 C. In the supply ramp vreg overshoots its level by 132 to 317 mV at the fast crossings at 1.32 V. A start-up device of twice the strength, tried outside this run, did not mend ss, 1.08 V, 105 C and raised the overshoot after the zero-current release at ss_cold to 100 mV.
