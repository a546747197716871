wadosc
======

wadosc is a 1 MHz housekeeping clock macro for power-management chips on IHP SG13G2. It runs from 1.08 to 1.32 V on sg13_lv devices over -40 to 105 C, draws a few microamperes, and needs no bias or reference from outside. A three-stage RC ring of NMOS common-source stages runs at 2 MHz. A differential buffer compares two ring taps, so its threshold follows the ring's own level, and a divide-by-two gives a clock of 50% duty. The enable opens PMOS headers in every current path and starts the ring with a one-shot kick.

The datasheet, [doc/datasheet.md](doc/datasheet.md), describes the ports, the operation, every electrical figure over the corners, the curves and the ring model.

```
             +---------------+  en_b   +---------------------------------+
  en ------->| wadosc_enable |-------->| wadosc_core                     |
        +--->|               |--+      | header, rail pull-down          |
        |    +---------------+  |      | stage 1 -p1-> stage 2 -p2->     |
        |         en_d |  en_b  |      | stage 3 -p3-> back to stage 1   |
        |              v        |      | kick NMOS on p1, dummies p2, p3 |
        |    +---------------+  |      +---------------------------------+
        |    | wadosc_kick   |--+----kick---^        | q1 q2 q3 (mid-taps)
        |    +---------------+  |                    v
        |                       |      +---------------------------------+
        |                       +----->| wadosc_buffer                   |
        |              en_b, en_d, kick| replica, tail bias, pair q1/q2  |
        |                              | level restore, two inverters    |
        |                              | divide-by-two, header, clamp    |
        |                              +---------------------------------+
        |                                              |
        +------------------------- clk ----------------+----> clk
```

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd | supply | 1.08 to 1.32 V |
| vss | ground | substrate and return |
| en | input | enable, active high, CMOS levels |
| clk | output | 1 MHz clock, held low while en is low, drives 20 fF |

en may be tied to vdd. In the powerup bench, where vdd ramps to its corner value in 10 us and en follows it through 1 kOhm, the kick fires while vdd is still low and does little, and the ring starts from its own rest point all the same. In the CI run under Results the first full-swing clk rise came 0.52 to 1.15 us after vdd reached 90% at tt, ss_cold and ff_hot, and no later high pulse was shorter than 49.7% of the period. At the crossing ff, 1.08 V and 105 C the ring builds up while vdd passes 90%, and the shortest high pulse there was 41.5% (doc/crossings.md).

## Operation

While en is low, en_b is high, every header is off, each switched rail is pulled to vss, the clamp holds clk low and the kick node is held at vss. When en rises, en_b falls at once and the rails come up. en_d follows a few ns later and steps the kick capacitor, so the kick NMOS holds p1 low for about 0.3 us and the ring leaves its symmetric point from a known side. The divide-by-two is held in reset until en_d is high and the kick is over, so the first clk rise comes from the ring.

A falling en is sampled at the next falling edge of clk, so the last high phase is whole and the disable has a whole low phase to finish. If clk is stuck, a time-out of about 3.6 us at tt disables the macro all the same.

## Layout

The core (ring, header with its pull-down, kick device and dummies) is drawn by layout/wadosc_core.py from the kit's SG13_dev PCells and written to build/gds/wadosc_core.gds by `make layout`. The three stages stand in a row of equal columns, each with its 0.5/4 um NMOS, its kick device or dummy, its 15.8 um cap_cmim with the top plate on the drain, and its two 85 um rhigh strips with the mid-tap at the top. A dummy column with shorted strips and devices closes each end of the row. The ring nodes run on three Metal3 tracks of equal length with a vss shield line between neighbours, the header sits in its own n-well at the left end with the rail pull-down in the substrate beside it, and one substrate tie runs along the whole bottom edge. The core measures about 122 by 120 um.

![Drawn core](doc/wadosc_core_layout.png)

The picture is made by `make plots` (layout/plot_core.py). The extraction in the CI run under Results gives 166 fF of wiring in the core, of which 13 fF loads each ring node, and 0.3 to 0.7 fF of coupling between ring nodes.

## Results

Every figure below comes from one run of `.ci/run` (`make check`) on a clean clone of commit da9fd13 with an empty HOME, with the kit's corners: tt is typical at 1.2 V and 27 C, ss_cold slow at 1.08 V and -40 C with slow passives, and ff_hot fast at 1.32 V and 105 C with fast passives. Every bench runs the whole macro with the core extracted from its layout (capacitance only) and the buffer, kick and enable as schematic netlists with estimated wire loads, so the netlist column names the core's view. Duty is given as the range over 20 mismatch samples at each corner. A dash marks a corner where the row is not set.

| Row | Limit | tt | ss_cold | ff_hot | Netlist |
|---|---|---|---|---|---|
| freq_typ, frequency (MHz) | 0.9 to 1.1 | 0.994 | - | - | extracted core |
| freq, frequency (MHz) | 0.5 to 1.8 | 0.994 | 0.586 | 1.557 | extracted core |
| wadosc_core freq, frequency (MHz) | 0.5 to 1.8 | 0.994 | 0.586 | 1.557 | extracted core |
| idd_run, running current (uA) | at most 10 | 6.49 | - | - | extracted core |
| idd_off, disabled current (nA) | at most 100 | - | - | 30.2 | extracted core |
| first_edge, first full-swing edge after enable (us) | at most 20 | 0.69 | 0.92 | 0.60 | extracted core |
| duty, output duty cycle (%) | 40 to 60 | 49.96 to 49.97 | 49.96 to 49.97 | 49.95 to 49.96 | extracted core |
| loop_gain, stage gain (V/V) | at least 2.5 | - | 6.16 | - | extracted core |
| tail_headroom, tail margin above the knee (mV) | at least 50 | - | 166 | - | extracted core |
| model_freq, model against transistors (%) | -5 to 5 | +0.88 | +1.17 | +1.69 | model and macro, extracted core |
| pushing, stretch (%/V) | -5 to 5 | 56.4 (missed) | - | - | extracted core |
| stage_gain, project row (V/V) | at least 2.5 | 4.90 | 6.16 | 3.42 | extracted core |
| reenable_first_edge, project row (us) | at most 20 | 0.69 | 0.93 | 0.60 | extracted core |
| shortest_high, project row (% of period) | at least 40 | 49.8 | 49.8 | 49.8 | extracted core |
| timeout, project row (us) | 2 to 10 | 3.65 | 4.68 | 3.01 | extracted core |
| blip_first_edge, project row (us) | at most 20 | 0.69 | 0.92 | 0.60 | extracted core |
| blip_shortest_high, project row (% of period) | at least 40 | 49.8 | 49.9 | 49.8 | extracted core |
| powerup_first_edge, project row (us) | at most 20 | 0.92 | 1.15 | 0.52 | extracted core |
| powerup_shortest_high, project row (% of period) | at least 40 | 49.8 | 49.8 | 49.9 | extracted core |
| tie_distance, project row (um) | at most 20 | 2.12 | - | - | layout (make rules) |
| wide_space_margin, project row (um) | at least 0 | 1.4 | - | - | layout (make rules) |

The core passed DRC and LVS in that run, and the three planted faults were caught: a buffer header gate wired to en_d fails idd_off, a capacitor length of 5.8 um in stage 1 (layout and schematic together) fails model_freq, and a short drain strap in the layout fails LVS. signoff/wadosc.toml ended SIGNOFF PASS. signoff/wadosc_core.toml ended SIGNOFF OPEN, and its open items are tie_distance and wide_space_margin, because signoff refuses a command bench that reads no netlist, so `make rules` (scripts/rules.py) holds those two rows in `make check` instead. The figures of those two rows are greatest and least values of the drawn GDS, not of a corner. The stretch row on supply pushing is not met, because plain stages push by about 50%/V and a regulated ring rail is left for a later mode. The model row compares the Verilog-A ring model, fitted at each corner to stage 1 of the extracted core, with the whole macro at the same corner. Its fitted parameters are in the datasheet, and `make sweeps` held it within 0.57 to 1.91% at 15 more points of supply and temperature (doc/sweeps.md).

`signoff run signoff/wadosc.toml --release` was run once, at commit 7c12392, and ended SIGNOFF PASS: 17 of 17 rows in 590 s, both faults of that configuration caught, and the stretch row pushing printed as missed at 56.4%/V. signoff/wadosc_core.toml was not run with `--release`, because its two geometry rows stay open as 'tool:' rows in signoff/pending while `make rules` holds them.

The blip cases take en low 20 ns before a clk fall and back 2 to 5 ns after it. In the same run en_b followed three of the four at tt and ff_hot and two at ss_cold, the shortest pulse at each corner lasting 2.1 to 4.2 ns, and the kick that followed reached 0.87 V or more.

The crossings of process, supply, temperature and passives that the specification's ranges allow beyond these three corners are run by `make crossings`, with the extracted core, and their figures are recorded in doc/crossings.md. Every row was met there.

## Use

```
make             # builds the layout, runs osc at tt and prints its figures
make check       # what CI runs: layout, tests of scripts/, own rule check, signoff run on each configuration, the pending list
make model       # compiles the Verilog-A ring model into build/wadosc.osdi
make crossings   # the crossings, outside CI, on 3 cores (JOBS=N for more)
make sweeps      # frequency against supply and temperature, outside CI, into doc/sweeps.md
make plots       # the pictures of doc/ from the built GDS, the sweeps and the osc and railloop runs at tt of make check
make datasheet   # the generated tables of doc/datasheet.md from the runs of make check
```

The `.ci/run` above took 12 min 0 s on this machine (8 cores, 58 min 12 s of CPU), which puts a run on 2 cores at about 30 to 35 min by estimate (not run). One `model` run takes about 45 s of CPU at tt (`signoff sim signoff/wadosc.toml model --corner tt`). One `osc` run of 14 us takes 16 to 27 s of CPU, one `toggle` run with its nine cases about 5 min at tt and one `powerup` run 32 to 67 s. Every simulation runs with a charge tolerance of 1e-16, without which the kit's MOS models stop at flip-flop edges (doc/notes/charge-tolerance.md).

## Tools

| Tool | Use |
|---|---|
| signoff | sign-off of every row over corners and mismatch, DRC, LVS and extraction of the core; its last line is the verdict, and only SIGNOFF PASS is signed off (SIGNOFF OPEN means that every failure is on the pending list) |
| ngspice 45 with the IHP SG13G2 models (OSDI PSP) | every simulation |
| OpenVAF (OpenVAF-reloaded) | compiles the Verilog-A ring model to OSDI for ngspice |
| KLayout 0.30 with the kit's SG13_dev PCells | the layout of the core and its picture |
| Python 3 with NumPy, pytest, Matplotlib and the klayout module | measurement, fit, rule and document scripts in scripts/, and their tests |
| GNU make | the commands above |

## Files

| Path | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit for each block, and the top level wadosc.spice |
| layout/ | wadosc_core.py, the drawn core, and plot_core.py, its picture |
| model/wadosc.va | the Verilog-A ring model |
| benches/ | ngspice decks: osc, off, loopgain, tail, push, toggle, timeout, powerup |
| scripts/measure.py | frequency, duty, first edge, current, amplitude, pushing, tail margin, toggle and power-up figures from what the decks write |
| scripts/rules.py | LU.b tie distance and wide-metal spacing measured on a GDS |
| scripts/model.py, scripts/stagefit.py | the model bench: characterisation of stage 1 of the core, the fit of the stage law, the model and macro runs |
| scripts/tables.py, scripts/plot.py | the generated tables and the curves of doc/ |
| signoff/ | wadosc.toml (whole macro), wadosc_core.toml (drawn core), the locked limits and the pending list |
| sweeps/ | crossings.toml and sweeps.toml, run by `make crossings` and `make sweeps` |
| tests/ | tests of scripts/, their cases, and the planted faults in tests/faults/ |
| doc/design_review.rst | review findings, their fixes and what covers them |
| doc/datasheet.md | the datasheet |
| doc/crossings.md, doc/sweeps.md | figures of the crossings and of the sweeps |
| doc/notes/ | design failures met, with cause and fix |
