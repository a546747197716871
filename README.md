wadosc
======

wadosc is a 1 MHz housekeeping clock macro for power-management chips on IHP SG13G2. It runs from 1.08 to 1.32 V on sg13_lv devices over -40 to 105 C, draws a few microamperes, and needs no bias or reference from outside. A three-stage RC ring of NMOS common-source stages runs at 2 MHz from its own regulated rail, vreg, whose level tracks the ring NMOS. A differential buffer compares two ring taps, so its threshold follows the ring's own level, and a divide-by-two gives a clock of 50% duty. The enable opens PMOS headers in every current path and starts the ring with a one-shot kick once the rail is up.

The datasheet, [doc/datasheet.md](doc/datasheet.md), describes the ports, the operation, every electrical figure over the corners, the curves and the ring model.

```
             +---------------+  en_b    +-----------------------------+
  en ------->| wadosc_enable |--------->| wadosc_rail                 |
        +--->|               |<--good---| reference, stack, amplifier |
        |    +---------------+          | pass device, good flag      |
        |      en_d |  en_b             +-----------------------------+
        |           v                          | vreg (fb joined here)
        |    +---------------+                 v
        |    | wadosc_kick   |--kick--->+-----------------------------+
        |    +---------------+          | wadosc_core                 |
        |                               | header, rail pull-down      |
        |                               | three stages, kick on p1    |
        |                               +-----------------------------+
        |                                      | q1 q2 q3 (mid-taps)
        |                                      v
        |                               +-----------------------------+
        |              en_b, en_d, kick | wadosc_buffer               |
        |                               | pair q1/q2, level restore,  |
        |                               | divide-by-two, clamp        |
        |                               +-----------------------------+
        |                                      |
        +----------------------- clk ----------+--------------> clk
```

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd | supply | 1.08 to 1.32 V |
| vss | ground | substrate and return |
| en | input | enable, active high, CMOS levels |
| clk | output | 1 MHz clock, held low while en is low, drives 20 fF |

en may be tied to vdd. The rail then comes up with the supply, and its flag good releases the kick and the divider. The powerup bench ramps vdd to its corner value in 10 us with en following it through 1 kOhm, and the railstart_brownout bench lets vdd sag to 0.6 V and return with en high. Their figures are in the datasheet's electrical table.

## Operation

While en is low, en_b is high, every header is off, each switched rail is pulled to vss, the clamp holds clk low and the kick node is held at vss. When en rises, en_b falls at once and the ring rail starts: a self-biased reference with its own start-up, a stack of three long NMOS diodes with a timed charge, an error amplifier and a PMOS pass device bring vreg up to its level, which it can overshoot at enable. The flag good rises once the reference carries a real current and the stack is charged. en_d follows good and steps the kick capacitor, so the kick NMOS holds p1 low for about 0.3 us and the ring leaves its symmetric point from a known side. The divide-by-two is held in reset until en_d is high and the kick is over, so the first clk rise comes from the ring.

A falling en is sampled at the next falling edge of clk, so the last high phase is whole and the disable has a whole low phase to finish. If clk is stuck, a time-out of about 3.6 us at tt disables the macro all the same.

## Layout

The core (ring, header with its pull-down, kick device and dummies) is drawn by layout/wadosc_core.py from the kit's SG13_dev PCells and written to build/gds/wadosc_core.gds by `make layout`. The three stages stand in a row of equal columns, each with its 2/4 um NMOS, its kick device or dummy, its 15.3 um cap_cmim with the top plate on the drain, and its two 85 um rhigh strips with the mid-tap at the top. A dummy column with shorted strips and devices and a cap_cmim with both plates on vss closes each end of the row. The rail, buffer, kick and enable are not drawn yet and are simulated as schematic netlists with estimated wire loads. The ring nodes run on three Metal3 tracks of equal length with a vss shield line between neighbours, the header sits in its own n-well at the left end with the rail pull-down in the substrate beside it, and one substrate tie runs along the whole bottom edge. The core measures about 122 by 120 um.

![Drawn core](doc/wadosc_core_layout.png)

The picture is made by `make plots` (layout/plot_core.py). The extraction in the CI run under Results gives 170 fF of wiring in the core, of which about 15.5 fF loads each ring node (coupling included), with 0.77 to 0.78 fF of coupling between neighbouring ring nodes and 0.37 fF between p1 and p3.

## Results

The figures of every row, over the corners tt (typical, 1.2 V, 27 C), ss_cold (slow devices and passives, 1.08 V, -40 C) and ff_hot (fast devices and passives, 1.32 V, 105 C), are in the electrical table of the datasheet, which `make datasheet` writes from one run of `.ci/run` on a clean clone: commit dad734b with an empty HOME. Every bench there runs the whole macro with the core extracted from its layout (capacitance only) and the rail, buffer, kick and enable as schematic netlists.

In that run signoff/wadosc.toml ended SIGNOFF OPEN. 37 of its 39 row items passed, and the two open ones stand in signoff/pending: rail_rejection (0.52 to 1.06 dB against at least 20 dB) and rail_step (6.81 to 7.69% against at most 2%). Its four planted faults were caught: a buffer header gate wired to en_d fails idd_off, a capacitor length of 5.8 um in stage 1 (layout and schematic together) fails model_freq, the rail's Miller capacitor typed at a tenth of its width fails rail_phase_margin, and the kick's hold device with its gate on en_d fails brownout_kick. signoff/wadosc_core.toml ended SIGNOFF PASS, with DRC, LVS and extraction of the core, its frequency row and its planted fault (a short drain strap, caught by LVS). Of the stretch rows, the supply pushing at tt was 1.25%/V, inside the 5%/V of the specification, and the temperature drift at tt was +12.4% at 105 C and -7.6% at -40 C, against 2%.

Rows that are not met are listed in signoff/pending, which CI prints, with their best figures and the reason. The ring rail does not yet reject fast supply changes: its rejection from vdd to vreg falls to about 1 dB near 1.6 MHz against the 20 dB of the project's row rail_rejection, and supply steps of 0.24 V in 100 ns move the clk period by about 7% against 2% (rail_step). At the crossing of slow devices, 1.08 V and -40 C with fast passives the rail sits at 0.982 V in dropout, above the 0.96 V of the row vreg_level (doc/crossings.md). The design notes in doc/notes/rail-supply-rejection.md and doc/notes/rail-dropout-level.md give the attempts made on both. The temperature drift of the frequency at tt misses its stretch row of 2%, and the trim with on-chip calibration that the plan adds for process is not built yet.

The crossings of process, supply, temperature and passives that the specification's ranges allow beyond these three corners are run by `make crossings`, with the extracted core, and their figures are recorded in doc/crossings.md. Besides the rejection and the dropout, the rail's start takes longer than 3 us at four crossings, and the operating points of railloop and loopgain at ff, 1.32 V, -40 C are not the running state. These are listed in signoff/pending. `make sweeps` with the rail stopped at ff, 1.2 V, -40 C for the same reason, so the frequency curves of the datasheet are still those of the ring without the rail.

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

The `.ci/run` above took 14 min 47 s on this machine (8 cores, 87.9 min of CPU: 5239 s user and 34 s system), which puts a run on 2 cores at about 45 to 50 min by estimate (not run). The last run before landing, on a clean clone of 088cf95 with the same netlists and benches, took 23 min 2 s and 115.5 min of CPU (6886 s user and 47 s system) on the same machine and gave the same figures, so the time of a run here varies by half again between runs. Runs of single benches at tt outside CI (`signoff sim signoff/wadosc.toml BENCH --corner tt`) took about 56 s of CPU for push, 73 s for railstep, 84 s for railstart_brownout (with the planted kick fault applied) and 4 s for railloop. Every simulation runs with a charge tolerance of 1e-16, without which the kit's MOS models stop at flip-flop edges (doc/notes/charge-tolerance.md).

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off command, installed on the machine and needed by `make check`: every row over corners and mismatch, DRC, LVS and extraction of the core, and the planted faults; its last line is the verdict, and only SIGNOFF PASS is signed off (SIGNOFF OPEN means that every failure is on the pending list) |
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
| benches/ | ngspice decks: osc, off, loopgain, tail, push, drift, the four toggle decks, timeout, powerup, and the rail's railloop, railstart, railstart_brownout and railstep |
| scripts/measure.py | frequency, duty, first edge, current, amplitude, pushing, tail margin, toggle and power-up figures from what the decks write |
| scripts/rail.py | loop margins, supply rejection, start, brown-out and supply-step figures of the rail benches |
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
