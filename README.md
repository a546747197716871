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

en must be asserted after vdd is valid, because the kick is made from its rising edge.

## Operation

While en is low, en_b is high, every header is off, each switched rail is pulled to vss, the clamp holds clk low and the kick node is held at vss. When en rises, en_b falls at once and the rails come up. en_d follows a few ns later and steps the kick capacitor, so the kick NMOS holds p1 low for about 0.3 us and the ring leaves its symmetric point from a known side. The divide-by-two is held in reset until en_d is high and the kick is over, so the first clk rise comes from the ring.

A falling en is sampled at the next falling edge of clk, so the last high phase is whole and the disable has a whole low phase to finish. If clk is stuck, a time-out of about 3.6 us at tt disables the macro all the same.

## Results

Figures from `signoff run signoff/wadosc.toml` (RUN), on the schematic netlists of the four blocks (cells/), with the kit's corners: tt is typical at 1.2 V and 27 C, ss_cold slow at 1.08 V and -40 C with slow passives, ff_hot fast at 1.32 V and 105 C with fast passives. Duty is given as the range over the nominal run and 20 mismatch samples.

RESULTS

The specification sets frequency, first edge and duty on the extracted core. The core is not drawn yet, so these figures come from the schematic, and the rows stand open in `signoff/pending` together with the Verilog-A model, the layout, the planted faults, the own rule script and the crossings. The stretch row on supply pushing is not met, because plain stages push by about 50%/V and a regulated ring rail is left for a later mode.

## Use

```
make          # runs osc at tt on the schematic and prints its figures
make check    # what CI runs: the tests of scripts/, signoff run on each configuration, the pending list
```

`make check` took CITIME on this machine (8 cores). One `osc` run of 14 us takes 16 to 27 s of CPU. Every simulation runs with a charge tolerance of 1e-16, without which the kit's MOS models stop at flip-flop edges (doc/notes/charge-tolerance.md).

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
| benches/ | ngspice decks: osc, off, loopgain, tail, push, toggle, timeout |
| scripts/measure.py | frequency, duty, first edge, current, amplitude, pushing, tail margin and toggle figures from what the decks write |
| signoff/ | wadosc.toml, the locked limits and the pending list |
| doc/design_review.rst | review findings, their fixes and what covers them |
| doc/notes/ | design failures met, with cause and fix |
