# Crossings

Sign-off runs wadosc at tt, ss_cold and ff_hot, which pair the slow devices with the low supply, the cold end and the slow passives, and the fast devices with the high supply, the hot end and the fast passives. The ranges of the specification also allow the crossings below, where the gain, the frequency, the tail headroom, the time-out or the start-up can be worse than at any of the three corners. They run outside CI from `sweeps/crossings.toml`, by `make crossings`, which calls `signoff run sweeps/crossings.toml -j 3`.

## Corners

| Corner | Process | vdd (V) | Temperature (C) | res, cap, hbt | Probes |
|---|---|---|---|---|---|
| ss_hot | ss | 1.08 | 105 | wcs | slow devices at the hot end |
| ff_hot_low | ff | 1.08 | 105 | bcs | the lowest stage gain (DR1) |
| ff_cold | ff | 1.32 | -40 | bcs | the shortest time-out |
| ss_cold_fast_passives | ss | 1.08 | -40 | bcs | slow transistors against fast passives |
| ff_hot_slow_passives | ff | 1.32 | 105 | wcs | fast transistors against slow passives |
| fs_cold | fs | 1.08 | -40 | typical | PMOS against NMOS balance of the buffer |
| sf_hot | sf | 1.32 | 105 | typical | PMOS against NMOS balance of the buffer |

## Rows

The configuration carries the benches osc, loopgain, tail, timeout and powerup of `signoff/wadosc.toml`, with the same library, netlists (the core extracted from its layout) and simulator options, and rows of its own with the limits of the locked rows and of the project rows. It includes no locked limits file, because the locked corners and rows would be added to its own.

| Row | Figure | Limit |
|---|---|---|
| freq | osc.freq_mhz | 0.5 to 1.8 MHz |
| first_edge | osc.first_edge_us | at most 20 us |
| duty | osc.duty_pct | 40 to 60% |
| stage_gain | loopgain.stage_gain | at least 2.5 |
| tail_headroom | tail.margin_mv | at least 50 mV |
| timeout | timeout.timeout_us | 2 to 10 us |
| powerup_first_edge | powerup.first_edge_us | at most 20 us |
| powerup_shortest_high | powerup.shortest_high_pct | at least 40% |

The duty comes from one run at each crossing, without the 20 mismatch samples of the locked duty row.

## Lock check

`signoff validate sweeps/crossings.toml` reads the file as valid and runs no check, so it says nothing about the lock. In a run the lock check passes: the project's copies of the two locked limits files equal the lock, and signoff notes that the configuration includes no locked limits file, so its limits are its own. A configuration outside `signoff/` without locked limits therefore does not fail the lock check, and none of its rows is compared with the locked file.

## Results

The figures below come from one run of `make crossings JOBS=6` (`signoff run sweeps/crossings.toml -j 6`) on commit 40e1f7e, with the drawn core extracted (`parasitics = "c"`) and the other three blocks as schematic netlists. The working tree held uncommitted changes to the toggle deck and its measurement, which the crossings do not run. The verdict was SIGNOFF PASS, with the lock and spec checks passed and the Liberty checks not applicable. The run took 3 min 17 s on 6 cores and 17 min 45 s of CPU. The table that signoff writes labels every row "schematic", because three of the four blocks have no layout. The run's own decks (build/signoff/crossings/spec/*/*/cells.spice) hold the extracted core.

| Figure | ss_hot | ff_hot_low | ff_cold | ss_cold_fast_passives | ff_hot_slow_passives | fs_cold | sf_hot |
|---|---|---|---|---|---|---|---|
| frequency (MHz) | 0.734 | 1.402 | 1.455 | 1.035 | 0.961 | 0.886 | 1.084 |
| first edge after enable (us) | 1.04 | 0.65 | 0.81 | 1.07 | 0.90 | 1.25 | 0.75 |
| duty (%) | 49.96 | 49.94 | 49.96 | 49.95 | 49.97 | 49.96 | 49.97 |
| running current (uA) | 5.07 | 8.43 | 8.83 | 6.13 | 7.38 | 5.13 | 8.18 |
| tap amplitude (mV) | 306 | 251 | 355 | 357 | 307 | 320 | 349 |
| stage gain (V/V) | 3.59 | 2.99 | 6.17 | 4.91 | 4.39 | 5.98 | 3.79 |
| tail at the tap crossings (mV) | 443 | 533 | 484 | 302 | 629 | 352 | 580 |
| tail knee (mV) | 156 | 166 | 137 | 122 | 170 | 121 | 177 |
| tail margin (mV) | 286 | 368 | 347 | 180 | 459 | 231 | 403 |
| time-out (us) | 7.12 | 4.00 | 2.03 | 3.94 | 3.55 | 3.63 | 3.78 |
| power-up first edge (us) | 0.83 | 0.40 | 0.18 | 0.57 | 1.03 | 0.90 | 0.96 |
| power-up shortest high (%) | 49.6 | 41.5 | 49.9 | 49.9 | 49.8 | 49.7 | 49.8 |
| power-up kick peak (mV) | 304 | 141 | 305 | 444 | 170 | 348 | 256 |

Every row was met at every crossing, so no block was mended and no crossing stands in `signoff/pending`.

Three figures lie close to their limits. The stage gain is lowest at ff_hot_low (2.99), as DR1 expects, because that crossing adds the low supply to the hot fast devices and the low rhigh. The time-out is shortest at ff_cold (2.03 us against 2 us), which still covers about three clk periods there. The power-up shortest high pulse is 41.5% at ff_hot_low. There the kick peaks at 0.14 V while vdd is near 0.25 V, long before the ring has gain, and the ring then rests near its equilibrium until vdd passes about 0.86 V. It builds up while vdd passes 90%, and while the swing of q1 and q2 grows the buffer's decisions are unevenly spaced, so one clk high pulse after the first full-swing edge lasts 296 ns where half a clk period is 357 ns.

An earlier run of the same configuration on the schematic core (cap_cmim of 16 um and estimated wire loads, commit 6d35c08) gave frequencies within 1% of these and a power-up shortest high pulse of 40.9% at ff_hot_low.
