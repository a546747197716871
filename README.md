wadosc
======

wadosc is a 1 MHz housekeeping clock macro for power-management chips on IHP SG13G2. It runs from 1.08 to 1.32 V on sg13_lv devices over -40 to 105 C, draws a few microamperes, and needs no bias or reference from outside. A three-stage RC ring of NMOS common-source stages runs at 2 MHz. A differential buffer compares two ring taps, so its threshold follows the ring's own level, and a divide-by-two gives a clock of 50% duty. The enable opens PMOS headers in every current path and starts the ring with a one-shot kick.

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

en may be tied to vdd: in the powerup bench (vdd ramped to its corner value in 10 us, en tied to it through 1 kOhm) the first full-swing clk rise came 0.48 to 1.16 us after vdd reached 90% at tt, ss_cold and ff_hot, and no later high pulse was shorter than 49.7% of the period. The kick then peaks at only 0.14 to 0.45 V while vdd is still low, and where the ring starts last, at ff, 1.08 V and 105 C, its build-up gave a shortest high pulse of 40.9% (`make crossings`).

## Operation

While en is low, en_b is high, every header is off, each switched rail is pulled to vss, the clamp holds clk low and the kick node is held at vss. When en rises, en_b falls at once and the rails come up. en_d follows a few ns later and steps the kick capacitor, so the kick NMOS holds p1 low for about 0.3 us and the ring leaves its symmetric point from a known side. The divide-by-two is held in reset until en_d is high and the kick is over, so the first clk rise comes from the ring.

A falling en is sampled at the next falling edge of clk, so the last high phase is whole and the disable has a whole low phase to finish. If clk is stuck, a time-out of about 3.6 us at tt disables the macro all the same.

## Results

Every figure below comes from one run of `make check` (`signoff run signoff/wadosc.toml`) on a clean clone of this version, on the schematic netlists of the four blocks in cells/, with the kit's corners: tt is typical at 1.2 V and 27 C, ss_cold slow at 1.08 V and -40 C with slow passives, and ff_hot fast at 1.32 V and 105 C with fast passives. Duty is given as the range over 20 mismatch samples at each corner. A dash marks a corner where the row is not set.

| Row | Limit | tt | ss_cold | ff_hot | Netlist |
|---|---|---|---|---|---|
| freq_typ, frequency (MHz) | 0.9 to 1.1 | 0.997 | - | - | schematic |
| freq, frequency (MHz) | 0.5 to 1.8 | 0.997 | 0.587 | 1.569 | schematic |
| idd_run, running current (uA) | at most 10 | 6.49 | - | - | schematic |
| idd_off, disabled current (nA) | at most 100 | - | - | 30.3 | schematic |
| first_edge, first full-swing edge after enable (us) | at most 20 | 0.69 | 0.92 | 0.59 | schematic |
| duty, output duty cycle (%) | 40 to 60 | 49.96 to 49.97 | 49.96 to 49.97 | 49.95 to 49.96 | schematic |
| loop_gain, stage gain (V/V) | at least 2.5 | - | 6.16 | - | schematic |
| tail_headroom, tail margin above the knee (mV) | at least 50 | - | 166 | - | schematic |
| model_freq, model against transistors (%) | -5 to 5 | not built | not built | not built | model |
| pushing, stretch (%/V) | -5 to 5 | 56.4 (missed) | - | - | schematic |
| stage_gain, project row (V/V) | at least 2.5 | 4.90 | 6.16 | 3.42 | schematic |
| reenable_first_edge, project row (us) | at most 20 | 0.69 | 0.93 | 0.60 | schematic |
| shortest_high, project row (% of period) | at least 40 | 49.8 | 49.8 | 49.8 | schematic |
| timeout, project row (us) | 2 to 10 | 3.65 | 4.68 | 3.01 | schematic |

The verdict of that run was SIGNOFF OPEN, with model_freq as the one open item of the check.

The specification sets frequency, first edge and duty on the extracted core. The core is not drawn yet, so these figures come from the schematic, and the run with the extracted core stands in `signoff/pending` (extracted_macro), together with the Verilog-A model, the layout, the planted faults and the own rule script. The stretch row on supply pushing is not met, because plain stages push by about 50%/V and a regulated ring rail is left for a later mode.

The rows below were added after that run and have not yet been through a whole `make check`. Their figures come from `signoff sim signoff/wadosc.toml toggle --corner CORNER` and `signoff sim signoff/wadosc.toml powerup --corner CORNER`, one run at each corner, on commit 6d35c08 with the blip cases and the powerup bench added. The blip cases take en low 20 ns before a clk fall and back 4 or 5 ns after it.

| Row | Limit | tt | ss_cold | ff_hot | Netlist |
|---|---|---|---|---|---|
| blip_first_edge, project row (us) | at most 20 | 0.69 | 0.92 | 0.59 | schematic |
| blip_shortest_high, project row (% of period) | at least 40 | 49.8 | 49.9 | 49.8 | schematic |
| powerup_first_edge, project row (us) | at most 20 | 0.92 | 1.16 | 0.48 | schematic |
| powerup_shortest_high, project row (% of period) | at least 40 | 49.8 | 49.8 | 49.9 | schematic |

The crossings of process, supply, temperature and passives that the specification's ranges allow beyond these three corners are run by `make crossings`, and their figures are recorded in doc/crossings.md. Every row was met there.

## Use

```
make          # runs osc at tt on the schematic and prints its figures
make check    # what CI runs: the tests of scripts/, signoff run on each configuration, the pending list
make crossings  # the crossings, outside CI, on 3 cores
```

`make check` took 5 min 26 s on this machine (8 cores, 30 min of CPU), which puts a run on 2 cores at about 16 min by estimate (not run). One `osc` run of 14 us takes 16 to 27 s of CPU. With its blip cases one `toggle` run took 160 to 265 s of CPU and one `powerup` run 32 to 67 s at the three corners, and `make crossings` took 350 s on 3 cores (1003 s of CPU). Every simulation runs with a charge tolerance of 1e-16, without which the kit's MOS models stop at flip-flop edges (doc/notes/charge-tolerance.md).

## Tools

| Tool | Use |
|---|---|
| signoff | sign-off of every row over corners and mismatch; its last line is the verdict, and only SIGNOFF PASS is signed off (SIGNOFF OPEN means that every failure is on the pending list) |
| ngspice 45 with the IHP SG13G2 models (OSDI PSP) | every simulation |
| Python 3 with NumPy, pytest | measurement code in scripts/ and its tests |
| GNU make | the two commands above |

## Files

| Path | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit for each block, and the top level wadosc.spice |
| benches/ | ngspice decks: osc, off, loopgain, tail, push, toggle, timeout, powerup |
| scripts/measure.py | frequency, duty, first edge, current, amplitude, pushing, tail margin, toggle and power-up figures from what the decks write |
| signoff/ | wadosc.toml, the locked limits and the pending list |
| sweeps/ | crossings.toml, the crossings run by `make crossings` |
| doc/design_review.rst | review findings, their fixes and what covers them |
| doc/crossings.md | figures of the crossings |
| doc/notes/ | design failures met, with cause and fix |
