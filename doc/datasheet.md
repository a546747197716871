# wadosc 1 MHz housekeeping clock

wadosc is a 1 MHz clock macro for the housekeeping logic of power-management chips on IHP SG13G2. It runs from a single 1.08 to 1.32 V supply on sg13_lv devices over -40 to 105 C, draws about 5.6 uA while running and about 40 nA when disabled at the fast and hot corner, and needs no bias, reference or trim from outside. At tt, ss_cold and ff_hot the clock starts within about 3 us of the enable, and slow devices at 1.08 V and 105 C start later (3.27 us in the crossings run at 9202175, doc/crossings.md). Its duty cycle is 50% by construction. The other figures are those of the electrical table, which names the run that made them.

A three-stage ring of resistor-loaded NMOS common-source stages runs at 2 MHz. Each stage node carries a MIM capacitor, so the frequency is set by the kit's rhigh resistors and cap_cmim capacitors rather than by transistor delay. The ring runs from its own regulated rail, vreg, which a linear regulator in the macro holds at a level that tracks the ring NMOS, so the frequency moves by 1.25%/V over the supply range at tt (pushing in the electrical table), and more at the hot end and with fast devices. A differential buffer compares two mid-taps of the ring, so its threshold follows the ring's own level, and a divide-by-two turns the ring's two crossings per period into a clock of 50% duty. The enable opens PMOS headers in every current path, starts the ring with a one-shot kick once the rail is up, and takes the macro down only at a falling clock edge.

## Block diagram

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

| Block | Netlist | Contents |
|---|---|---|
| wadosc_core | cells/wadosc_core.spice, drawn by layout/wadosc_core.py | PMOS header with rail pull-down, three stages (two 85 um rhigh strips, a 2/4 um NMOS and a 15.3 um cap_cmim each), the kick NMOS on p1, equal dummies on p2 and p3, and a dummy column with a cap_cmim at each end |
| wadosc_buffer | cells/wadosc_buffer.spice | replica stage and tail bias, NMOS pair on q1 and q2 with a dummy on q3, level restore, two inverters, divide-by-two, headers and output clamp |
| wadosc_kick | cells/wadosc_kick.spice | kick capacitor stepped by en_d, with its reset by en_b |
| wadosc_enable | cells/wadosc_enable.spice | two set-dominant NOR latches that sample en at a falling clk edge, the disable time-out, and en_d, which waits for good |
| wadosc_rail | cells/wadosc_rail.spice | cascoded self-biased current reference with start-up, a stack of three long NMOS diodes that sets the level, NMOS-input error amplifier with Miller compensation, 16/1 um PMOS pass device, 1.9 pF decoupling capacitor, and the good flag |

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd | supply | 1.08 to 1.32 V |
| vss | ground | substrate and return |
| en | input | enable, active high, CMOS levels, may be tied to vdd |
| clk | output | 1 MHz clock, held low while en is low, drives 20 fF |

## Operation

### Enable and start

While en is low, en_b is high, every header is off, each switched rail is pulled to vss, the clamp holds clk low and the kick node is held at vss. When en rises, en_b falls at once and the rails come up. en_d follows a few nanoseconds later and steps the kick capacitor, so the kick NMOS holds p1 low for about 0.3 us and the ring leaves its symmetric point from a known side. The divide-by-two is held in reset until en_d is high and the kick is over, so the first clk rise comes from the ring and not from the reset.

### Ring rail

When en_b falls, the rail's reference starts and a timed extra charge brings the stack of three long NMOS diodes up to its level. vreg can overshoot at enable, and in a supply ramp with en tied high it overshot by 132 to 317 mV at the fast crossings at 1.32 V (crossings run at 9202175, doc/crossings.md). The error amplifier compares vreg, fed back through the port fb, with the top of the stack and drives the gate of the PMOS pass device. Because the stack is made of devices like the ring NMOS, vreg is highest at the slow and cold corner and lowest at the fast and hot one (about 0.94, 0.76 and 0.64 V at ss_cold, tt and ff_hot), which keeps the ring's stage gain within its rows. good rises once the reference carries a real current, the stack is charged and vreg is within reach of its level, and en_d, the kick and the divider's release wait for it. Every rise of en_b clears good at once, while the rail itself stays up through an en_b pulse shorter than about 0.5 us, so a short disable does not drain the ring's supply. The rail's own current is about 0.6 uA at tt.

The rail regulates slow changes of vdd well (vreg_line in the electrical table), but it passes fast supply steps. The rejection from vdd to vreg is about 40 dB at low frequency at tt and falls to about 1 dB near 1.6 MHz, so a 0.24 V step in 100 ns moves the clk period by about 7% for a few periods (rail_rejection and rail_step, which are not met yet).

### First edge

The ring grows from the kick and reaches full swing within a few periods. The first full-swing clk rise follows the rise of en by about 1.5 to 3 us over the corners (first_edge in the electrical table), most of it the start of the rail, far inside the 20 us that the specification allows. From a settled disabled state the first full period is within 1% of the settled period (first_period). Enabled soon after the supply's ramp it can be shorter, and it misses 1% at fast devices, 1.32 V and -40 C. Every high pulse from the first one on is whole, because the divider counts only crossings of the two mid-taps.

![Start-up at tt](startup_tt.png)

The start-up plot shows en, the mid-taps q1 and q2 and clk at tt, from the osc testbench of the run under Electrical characteristics, on the macro with the core extracted from its layout.

The output driver has its own header and pull-down, so the high level of clk holds when the divide-by-two switches in mid high phase (clk_dip).

### Disable at a clk fall

A falling en is sampled at the next falling edge of clk, so the last high phase of clk is whole and the disable has a whole low phase to finish. After the disable clk stays low. An enable that follows a disable of 0.3 us restarts the macro with a full kick, because the kick node is reset by en_b (reenable_first_edge). A pulse of en low that spans a clk fall and lasts only a few nanoseconds either passes through to en_b as a short disable or is lost, and neither case leaves a short clk pulse (blip_first_edge and blip_shortest_high).

### Time-out

If clk is stuck high, the disable cannot wait for a fall. A time-out in wadosc_enable then disables the macro all the same after 3.0 to 4.7 us over the corners (timeout), longer than one clk period at the slowest corner.

### Power-up with en tied high

en may be tied to vdd. With vdd ramping to its corner value in 10 us and en following it through 1 kOhm, the rail comes up with the supply, good releases the kick, and the first full-swing clk rise comes within a few microseconds of vdd reaching 90% (powerup_first_edge), with no short high pulse after it (powerup_shortest_high). If vdd sags to 0.6 V and returns while en stays high, good falls and rises again, the kick node stays within 0.1 V of vss, no clk high pulse is cut short once vdd is back in range, and clk returns within microseconds (brownout_kick, brownout_shortest_high and brownout_clk_back).

## Electrical characteristics

The rows of the specification come first, then the rows of the project. Limits are those of the specification or of the project's own rows, which hold at every corner unless the row is set at fewer. The corners are tt (typical, 1.2 V, 27 C), ss_cold (slow devices and passives, 1.08 V, -40 C) and ff_hot (fast devices and passives, 1.32 V, 105 C). Least and greatest are taken over every corner and mismatch sample that the row runs, and typical is the figure at tt (the median where mismatch samples run there). The netlist column names the netlist that the figure came from, and the bench column the testbench with the number of its runs. Every figure comes from one run of `.ci/run` (`make check`) on a clean clone of commit dad734b with an empty HOME, written into this table by `make datasheet`. In that run signoff/wadosc.toml ended SIGNOFF OPEN, because the rail's rejection (rail_rejection) and supply-step (rail_step) rows are not met and stand in signoff/pending, and signoff/wadosc_core.toml ended SIGNOFF PASS. The two rows of the drawn geometry are greatest and least values of the GDS, not of a corner.

<!-- begin electrical: generated by scripts/tables.py, do not edit -->
| Parameter | Limit | Least | Typical | Greatest | Unit | Netlist | Bench |
|---|---|---|---|---|---|---|---|
| Frequency, typical, 1.2 V, 27 C | 0.9 to 1.1 | 0.996 | 0.996 | 0.996 | MHz | macro, extracted core | osc (1 run) |
| Frequency, every corner, extracted core | 0.5 to 1.8 | 0.7101 | 0.996 | 1.534 | MHz | macro, extracted core | osc (3 runs) |
| Average supply current while running, typical, 1.2 V | at most 10 | 5.588 | 5.588 | 5.588 | uA | macro, extracted core | osc (1 run) |
| Supply current when disabled, fast, 1.32 V, 105 C | at most 100 | 37.05 |  | 37.05 | nA | macro, extracted core | off (1 run) |
| First full-swing output edge after enable, every corner, extracted core | at most 20 | 1.544 | 2.609 | 2.808 | us | macro, extracted core | osc (3 runs) |
| Output duty cycle, every corner, with mismatch, extracted core | 40 to 60 | 49.96 | 49.97 | 49.98 | % | macro, extracted core | osc (60 runs) |
| Verilog-A model frequency against the transistors, every corner | -5 to 5 | -3.225 | -3.225 | -1.354 | % | model and macro, extracted core | model (3 runs) |
| Low-frequency gain of one loaded ring stage, slow, 1.08 V, -40 C | at least 2.5 | 9.125 |  | 9.125 | V/V | macro, extracted core | loopgain (1 run) |
| Buffer pair tail headroom above saturation, slow, 1.08 V, -40 C | at least 50 | 112.7 |  | 112.7 | mV | macro, extracted core | tail (1 run) |
| Frequency pushing over 1.08 to 1.32 V, typical (stretch) | -5 to 5 | 1.251 | 1.251 | 1.251 | %/V | macro, extracted core | push (1 run) |
| Phase margin of the ring rail loop, every corner | at least 45 | 72.27 | 73.45 | 73.45 | deg | macro, extracted core | railloop (3 runs) |
| Gain margin of the ring rail loop, every corner | at least 10 | 24.21 | 24.87 | 24.87 | dB | macro, extracted core | railloop (3 runs) |
| Start-up of the self-biased ring rail, from en to the vreg-good flag, every corner | at most 3 | 1.078 | 2.02 | 2.237 | us | macro, extracted core | railstart (3 runs) |
| Start-up of the self-biased ring rail, from vdd at 90% to the vreg-good flag with en tied high, every corner | at most 3 | 2.012 | 2.291 | 2.8 | us | macro, extracted core | railstart (3 runs) |
| Greatest distance from N+ active outside an n-well to a substrate tie (LU.b), own measurement | at most 20 | 3.22 | 3.22 | 3.22 | um | drawn GDS | rules (3 runs) |
| Least space beside a wide line less its rule, Metal1 to Metal5 and TopMetal2, own measurement | at least 0 | 1.4 | 1.4 | 1.4 | um | drawn GDS | rules (3 runs) |
| Loaded ring stage gain at every corner, so the ring starts where the gain is lowest | at least 2.5 | 3.767 | 5.913 | 9.125 | V/V | macro, extracted core | loopgain (3 runs) |
| Peak-to-peak ripple of the ring rail over the cycles that the frequency is measured on | at most 10 | 1.234 | 3.182 | 6.941 | mV | macro, extracted core | osc (3 runs) |
| First full clk period after enable, from the first full-swing rise to the next, against the mean of the periods the frequency is measured on | -1 to 1 | -0.5265 | 0.1262 | 0.3736 | % | macro, extracted core | osc (3 runs) |
| Start of the ring rail from its reference held at zero current with en high, from the release to the later of the vreg-good flag and vreg within 2% of its final level | at most 3 | 2.269 | 2.269 | 2.63 | us | macro, extracted core | railstart (3 runs) |
| Largest drop of the clk high level below vdd, 5 ns after each rise to 5 ns before each fall | at most 30 | 0.0971 | 0.2539 | 0.3561 | mV | macro, extracted core | osc (3 runs) |
| Largest deviation of the frequency from its 27 C value over -40 to 105 C, 1.2 V, typical (stretch) | -2 to 2 | 12.41 | 12.41 | 12.41 | % | macro, extracted core | drift (1 run) |
| First full-swing clk edge after a re-enable that follows a 0.3 us disable | at most 20 | 0.595 | 0.7085 | 0.8207 | us | macro, extracted core | toggle_short_late (3 runs) |
| Shortest clk high pulse around a 0.3 us disable or when en falls 20 ns after a clk rise (cases short, late), as a share of the period | at least 40 | 49.85 | 49.9 | 49.9 | % | macro, extracted core | toggle_short_late (3 runs) |
| Shortest clk high pulse when en falls 0, 5 or 10 ns before a clk rise (cases before0, before5, before10), as a share of the period | at least 40 | 49.85 | 49.93 | 49.93 | % | macro, extracted core | toggle_before (3 runs) |
| Shortest clk high pulse when en is low across a clk fall and back 2 or 5 ns after it (cases blip2, blip5), as a share of the period | at least 40 | 49.85 | 49.93 | 49.93 | % | macro, extracted core | toggle_blip_2_5 (3 runs) |
| Shortest clk high pulse when en is low across a clk fall and back 3 or 4 ns after it (cases blip3, blip4), as a share of the period | at least 40 | 49.85 | 49.93 | 49.93 | % | macro, extracted core | toggle_blip_3_4 (3 runs) |
| Disable time-out with clk stuck high, longer than one clk period at ss_cold | 2 to 10 | 3.01 | 3.649 | 4.677 | us | macro, extracted core | timeout (3 runs) |
| First full-swing clk edge after en was low across a clk fall and back 2 or 5 ns after it (cases blip2, blip5) | at most 20 | 0.587 | 0.6949 | 0.799 | us | macro, extracted core | toggle_blip_2_5 (3 runs) |
| First full-swing clk edge after en was low across a clk fall and back 3 or 4 ns after it (cases blip3, blip4) | at most 20 | 0.5813 | 0.6876 | 0.7944 | us | macro, extracted core | toggle_blip_3_4 (3 runs) |
| Shortest clk high pulse around an en_b pulse of a few ns (cases blip2, blip5), as a share of the period | at least 40 | 49.85 | 49.93 | 49.93 | % | macro, extracted core | toggle_blip_2_5 (3 runs) |
| Shortest clk high pulse around an en_b pulse of a few ns (cases blip3, blip4), as a share of the period | at least 40 | 49.85 | 49.93 | 49.93 | % | macro, extracted core | toggle_blip_3_4 (3 runs) |
| First full-swing clk rise after vdd reaches 90%, with en tied to the ramping supply | at most 20 | 0.2667 | 1.799 | 2.334 | us | macro, extracted core | powerup (3 runs) |
| Shortest clk high pulse from the first edge on after the supply ramp, as a share of the period | at least 40 | 48.89 | 49.94 | 49.94 | % | macro, extracted core | powerup (3 runs) |
| Lowest level of the kick node while vdd sags to 0.6 V and returns with en tied high | at least -0.1 | -0.03739 | -0.02046 | -0.01799 | V | macro, extracted core | railstart_brownout (3 runs) |
| Shortest clk high pulse that ends after vdd is back in range from the sag, as a share of the settled period | at least 40 | 49.07 | 49.07 | 49.72 | % | macro, extracted core | railstart_brownout (3 runs) |
| First full-swing clk rise after vdd is back at 90% from the sag | at most 20 | 0.1991 | 0.2521 | 1.304 | us | macro, extracted core | railstart_brownout (3 runs) |
| Ring rail level at the dc point of the running ring, below the dropout of the pass device with room for the mismatch spread | at most 0.96 | 0.6393 | 0.7558 | 0.9436 | V | macro, extracted core | railloop (3 runs) |
| Largest change of the ring rail over vdd from 1.08 to 1.32 V, dc | at most 10 | 2.471 | 2.471 | 7.798 | mV | macro, extracted core | railloop (3 runs) |
| Closed-loop rejection from vdd to vreg, worst over 10 kHz to 10 MHz | at least 20 | 0.5226 | 0.7097 | 1.063 | dB | macro, extracted core | railloop (3 runs) |
| Largest clk period deviation from the settled period around supply steps between 1.08 and 1.32 V with 100 ns edges | at most 2 | 6.809 | 7.354 | 7.687 | % | macro, extracted core | railstep (3 runs) |
| Frequency, every corner, with the ring core drawn and extracted | 0.5 to 1.8 | 0.7101 | 0.996 | 1.534 | MHz | macro, extracted core | osc (3 runs) |
<!-- end electrical -->

## Typical curves

The frequency against supply and against temperature comes from the sweeps recorded in doc/sweeps.md. The lines are the Verilog-A model, fitted to the extracted core at every point, and the markers are the whole transistor macro with the extracted core.

![Frequency against supply](freq_supply.png)

![Frequency against temperature](freq_temperature.png)

These curves were made at commit 214cd58, before the ring rail. `make sweeps` with the rail, run at 32d4f0e, stopped at ff, 1.2 V, -40 C, where the stage characterization's operating point did not converge (doc/notes/rail-operating-point-ff-cold.md), so the curves have not been redrawn. They show the ring on the raw supply, which pushed the frequency by about 56%/V. With the rail the pushing is 1.25%/V at tt (pushing in the electrical table), and more at the hot end and with fast devices. Over temperature the frequency rises by about 16% at tt, because the rhigh resistance falls with temperature (from 641 to 458 kOhm at tt between -40 and 105 C, as fitted in that sweep run). The rail falls by about 1.1 mV/K and takes only part of that out, so the drift row at tt is not met: in the CI run the frequency at tt was 0.919, 0.995 and 1.118 MHz at -40, 27 and 105 C (drift in the electrical table).

![Supply rejection of the ring rail at tt](rail_rejection.png)

The supply rejection of the ring rail comes from the railloop testbench at tt, with the ring at its dc point. The loop is opened at fb, which drives only a gate, so the closed-loop transfer from vdd to vreg is the transfer with fb held divided by one plus the loop gain. The shaded band is that of the row rail_rejection. In the run of this plot (commit 69edf49) the rejection was 39.9 dB at low frequency and fell to 0.7 dB near 1.6 MHz, so the row is not met yet.

No period jitter figure is given. ngspice has no periodic noise analysis, its devices are silent in transient, and no estimate from .noise has been made.

## Ring model

model/wadosc.va is a continuous-time Verilog-A model of the ring for OpenVAF, compiled by `make model` into build/wadosc.osdi. Each of the three nodes obeys

```
C dv_k/dt = (Vr - v_k)/R - Ib (1 + tanh((v_(k-1) - Vc)/Vs)) tanh(v_k/Vd)
```

with v_0 = v_3. The first tanh is the stage's transconductance and its limit, and the second is the triode roll-off of the NMOS when its drain is low. The kick adds a conductance gk V(kick) from p1 to vss. The model stops at the ring, so its clock frequency is half the frequency of its taps.

The model bench (scripts/model.py, bench model of signoff/wadosc.toml) takes every parameter from the core as it is simulated, extracted from its layout, at each corner. Stage 1 is swept through the core's ports, with p3 and p1 forced and the buffer on the mid-taps, while the core runs from the transistor rail. R and Vr come from the current into p1 with the input low. Ib, Vc, Vs and Vd are fitted to the stage current over the box of input and output voltages that the model's taps sweep. The rounds start from a box about the ring's DC point and stop when the box covers the same points of the sweep twice, at most eight rounds, and a box that alternates between two is replaced by their union. C is the mean admittance of p1 at 1 MHz across that box, with p3 driven in antiphase so that the gate-drain capacitance of the stage counts as it does while the ring slews. The bench then runs the model and the osc testbench of the whole macro at the same corner and prints the error of the model's frequency.

The fitted parameters below come from the model bench of the same CI run as the electrical table (on commit dad734b), written here by `make datasheet` from each corner's command log.

<!-- begin model: generated by scripts/tables.py, do not edit -->
| Parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| R (kOhm) | 549.7 | 799.8 | 340.8 |
| C (fF) | 453.8 | 488.4 | 428.5 |
| vreg of the transistor rail (V) | 0.7556 | 0.9432 | 0.6391 |
| Vr (V) | 0.7442 | 0.9364 | 0.6119 |
| Ib (uA) | 5.047 | 9.17 | 3.337 |
| Vc (V) | 0.4554 | 0.5654 | 0.3579 |
| Vs (mV) | 134.8 | 140.4 | 143.9 |
| Vd (mV) | 124.1 | 132.5 | 129.4 |
| gk (uS/V) | 232.5 | 276.5 | 176.2 |
| model clock frequency (MHz) | 0.9638 | 0.6877 | 1.514 |
| macro clock frequency (MHz) | 0.996 | 0.7101 | 1.534 |
| model against macro (%) | -3.225 | -3.151 | -1.354 |
<!-- end model -->

## Layout

![Drawn core](wadosc_core_layout.png)

The core is drawn by layout/wadosc_core.py from the kit's SG13_dev PCells and measures about 122 by 120 um. The three stages stand in a row of equal columns in one orientation, with a dummy column at each end, so each stage has the same neighbours. The ring nodes run on three Metal3 tracks of equal length with a vss shield between neighbours, because coupling between a stage's input and output counts about three times as much as the same capacitance to ground. The header sits in its own n-well at the left end with the rail pull-down in the substrate beside it, and a substrate tie runs along the whole bottom edge. The buffer, kick and enable are not drawn yet and are judged as schematic netlists with estimated wire loads.

## Integration

The macro needs vdd within 1.08 to 1.32 V and the substrate at vss. clk should drive no more than 20 fF, for example one buffer placed next to the macro. Slow supply changes move the clock by 1.25%/V at tt, and more at the hot end and with fast devices. The rail does not yet reject fast steps or converter ripple near 1 MHz, so vdd should be filtered or taken from a quiet regulator.
