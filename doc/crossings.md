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

The configuration carries the benches osc, loopgain, tail, timeout, powerup, railloop, railstart and drift of `signoff/wadosc.toml`, with the same library, netlists (the core extracted from its layout) and simulator options, and rows of its own with the limits of the locked and project rows. Every row but drift holds at the seven crossings, and drift at ss and ff. It includes no locked limits file, because the locked corners and rows would be added to its own.

| Row | Figure | Limit |
|---|---|---|
| freq | osc.freq_mhz | 0.5 to 1.8 MHz |
| first_edge | osc.first_edge_us | at most 20 us |
| duty | osc.duty_pct | 40 to 60% |
| vreg_ripple | osc.vreg_ripple_mv | at most 10 mV |
| clk_dip | osc.clk_dip_mv | at most 30 mV |
| stage_gain | loopgain.stage_gain | at least 2.5 |
| tail_headroom | tail.margin_mv | at least 50 mV |
| timeout | timeout.timeout_us | 2 to 10 us |
| powerup_first_edge | powerup.first_edge_us | at most 20 us |
| powerup_shortest_high | powerup.shortest_high_pct | at least 40% |
| rail_phase_margin | railloop.pm_deg | at least 45 degrees |
| rail_gain_margin | railloop.gm_db | at least 10 dB |
| rail_start_enable | railstart.enable_good_us | at most 3 us |
| rail_start_powerup | railstart.powerup_good_us | at most 3 us |
| drift (stretch) | drift.drift_pct | -2 to 2% |

The duty comes from one run at each crossing, without the 20 mismatch samples of the locked duty row.

## Lock check

`signoff validate sweeps/crossings.toml` reads the file as valid and runs no check, so it says nothing about the lock. In a run the lock check passes: the project's copies of the two locked limits files equal the lock, and signoff notes that the configuration includes no locked limits file, so its limits are its own. A configuration outside `signoff/` without locked limits therefore does not fail the lock check, and none of its rows is compared with the locked file.

## Results

The figures below come from one run of `make crossings JOBS=4` (`signoff run sweeps/crossings.toml -j 4`) on commit 3d3d93c, with the drawn core extracted (`parasitics = "c"`) and the other four blocks as schematic netlists. The verdict was SIGNOFF PASS, with the lock and spec checks passed and the Liberty checks not applicable, and the stretch row drift printed as missed. The spec check took 470 s on 4 cores. The table that signoff writes labels every row "schematic", because four of the five blocks have no layout. The run's own decks (build/signoff/crossings/spec/*/*/cells.spice) hold the extracted core.

| Figure | ss_hot | ff_hot_low | ff_cold | ss_cold_fast_passives | ff_hot_slow_passives | fs_cold | sf_hot |
|---|---|---|---|---|---|---|---|
| frequency (MHz) | 0.863 | 1.513 | 1.233 | 1.293 | 0.844 | 0.910 | 1.110 |
| first edge after enable (us) | 1.61 | 0.99 | 0.83 | 1.95 | 1.20 | 1.57 | 1.16 |
| duty (%) | 49.96 | 49.95 | 49.98 | 49.94 | 49.98 | 49.97 | 49.97 |
| running current (uA) | 4.99 | 7.24 | 6.47 | 6.88 | 5.05 | 4.56 | 6.69 |
| tap amplitude (mV) | 214 | 158 | 222 | 299 | 129 | 235 | 203 |
| vreg while running (mV) | 761 | 624 | 727 | 978 | 526 | 780 | 730 |
| vreg ripple (mV) | 2.19 | 1.15 | 3.29 | 4.60 | 0.92 | 3.61 | 1.80 |
| clk dip (mV) | 0.16 | 0.27 | 0.28 | 0.09 | 0.25 | 0.12 | 0.24 |
| stage gain (V/V) | 4.80 | 3.69 | 6.83 | 8.09 | 3.85 | 7.76 | 4.38 |
| tail at the tap crossings (mV) | 295 | 303 | 212 | 255 | 262 | 220 | 298 |
| tail knee (mV) | 156 | 166 | 137 | 122 | 170 | 121 | 177 |
| tail margin (mV) | 139 | 137 | 75 | 132 | 93 | 100 | 121 |
| time-out (us) | 7.12 | 4.00 | 2.03 | 3.94 | 3.55 | 3.62 | 3.78 |
| power-up first edge (us) | 0.40 | 0.37 | 0.37 | 1.39 | 1.14 | 0.14 | 0.34 |
| power-up shortest high (%) | 48.1 | 48.8 | 47.9 | 49.6 | 49.2 | 47.6 | 48.5 |
| rail phase margin (degrees) | 71.0 | 72.8 | 77.5 | 80.8 | 71.4 | 76.5 | 71.7 |
| rail gain margin (dB) | 23.9 | 24.3 | 26.4 | 24.4 | 24.1 | 26.2 | 24.1 |
| rail loop dc gain (dB) | 47.1 | 46.5 | 54.7 | 20.4 | 49.4 | 52.4 | 49.2 |
| vreg change over 1.08 to 1.32 V (mV) | 3.0 | 4.1 | 2.0 | 31.0 | 3.7 | 2.1 | 3.0 |
| rail's own current (uA) | 0.61 | 0.82 | 0.30 | 0.60 | 0.55 | 0.27 | 0.72 |
| en to good (us) | 0.69 | 0.39 | 0.37 | 1.44 | 0.30 | 0.92 | 0.45 |
| vdd at 90% to good (us) | 0.00 | 0.00 | 0.00 | 0.88 | 0.00 | 0.00 | 0.00 |

The drift at 1.2 V, from the same run:

| Process | -40 C (MHz) | 27 C (MHz) | 105 C (MHz) | at -40 C (%) | at 105 C (%) |
|---|---|---|---|---|---|
| ss | 0.7127 | 0.7747 | 0.8653 | -8.0 | +11.7 |
| ff | 1.2370 | 1.3430 | 1.5210 | -7.9 | +13.2 |

Every row was met at every crossing, so no block was mended and no crossing stands in `signoff/pending`. The stretch row drift was missed at ss and ff, as it is at tt.

A time of 0 from vdd at 90% to good means that the flag was already up when the ramp reached 90%.

At ss_cold_fast_passives the rail is in dropout. The fast passives raise the reference current and the slow NMOS raise the stack, so vreg sits at 0.982 V with 1.08 V of supply, above the 0.96 V of the plan's window, the loop gain at dc falls to 20 dB and vreg moves by 31 mV over 1.08 to 1.32 V, against 2 to 4 mV at the other crossings. Every row still held there, and the ring ran at 1.293 MHz with a stage gain of 8.1. The pushing row is set at tt alone, so no row holds the regulation at this crossing. At ff_hot_slow_passives, the other end of the window, vreg is 0.526 V and the stage gain 3.85.

The time-out is shortest at ff_cold (2.03 us against 2 us), which still covers about two clk periods there. The power-up shortest high pulse, 41.5% at ff_hot_low in version 1, is now 47.6 to 49.6%, because the kick waits for the rail's flag.
