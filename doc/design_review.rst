Design review
=============

The plan of wadosc was reviewed before design work by reviewers who had no part in it. They worked concrete cases through the plan by hand and with trial simulations, and reported only faults that they could show. The table keeps each finding in short form, with the fix that the design carries and the bench, row or test that covers it. Rows are named as in ``signoff/wadosc.toml`` and its locked limits. Where the cover is not built yet, the entry says so and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - The stage gain falls at the hot corners, not at ss_cold. A ring with a gain of 3 at tt drops below 2 at ff_hot, where it stops oscillating, while the locked gain row at ss_cold still passes.
     - high
     - The stage (NMOS 0.5/4 um, 551 kOhm load) is sized for a gain near 5 at tt, so ff_hot keeps about 3.4 (4.90 and 3.42 in the ``loopgain`` runs of the CI run that the README quotes).
     - ``loopgain`` bench, project row ``stage_gain`` at every corner and locked row ``loop_gain`` at ss_cold. ``make crossings`` holds the gain at seven more corners, where the lowest was 2.99 at ff, 1.08 V and 105 C.
   * - DR2
     - With the tail gate at the replica level, the tail leaves saturation at the lower crossing of the taps at ss_cold.
     - high
     - The pair compares the load mid-taps, which lifts its common mode, and the tail runs in weak inversion from a low-density diode fed by a copy of the replica current.
     - ``tail`` bench, locked row ``tail_headroom`` at ss_cold. ``make crossings`` gave at least 180 mV at seven more corners.
   * - DR3
     - The mirror output's low level rides on the pair's common source and can sit above the first inverter's threshold, so clk rises early and the duty moves.
     - high
     - A PMOS common-source stage restores the low level before the inverters. The tail is sampled at the crossings of q1 and q2, where the buffer decides.
     - ``osc`` bench (rows ``duty`` and ``first_edge``) at every corner, ``tail`` bench.
   * - DR4
     - One-sided limiting leaves a second harmonic on every tap, and a directly squared tap difference gives a duty of 43 to 47% before any mismatch.
     - high
     - The ring runs at 2 MHz and a divide-by-two on the buffer's rising edges makes clk, so the duty does not depend on the waveform.
     - locked row ``duty`` with 20 mismatch samples at every corner.
   * - DR5
     - A capacitor sized from the small-signal formula puts tt near 1.3 MHz, and the low supply adds to the slow passives at ss_cold.
     - high
     - The capacitor is set from transient runs of the ring at the three corners, with tt centred near 1.00 MHz.
     - locked rows ``freq_typ`` and ``freq``. ``make crossings`` gave 0.734 to 1.455 MHz at seven more corners, with the extracted core (doc/crossings.md).
   * - DR6
     - A tanh model with small-signal gain and fitted limits misses the transistor frequency by up to 31%, because the device sinks several times its bias current at the input's crest and then enters triode.
     - high
     - Stage current as a tanh of the input times a tanh of the drain voltage, fitted per corner to stage 1 of the extracted core over the range of input and output voltage that the model's taps sweep. Fitted over the whole 0 to vdd grid, the law followed the crest that the ring never visits, the model read +3.5% at tt and +5.85% at ff_hot, and with another starting box it did not oscillate at ff_hot (doc/notes/model-fit-window.md).
     - Locked row ``model_freq`` at every corner (bench ``model``), and ``make sweeps`` at 15 more points (doc/sweeps.md).
   * - DR7
     - At every disable the kick node is pulled far below ground and recovers slowly, so a re-enable soon after a disable gives a weak kick.
     - medium
     - An NMOS gated by en_b holds the kick node at vss while the macro is disabled. en_b rises before en_d falls.
     - ``toggle`` bench (case ``short``, a 0.3 us disable) and project row ``reenable_first_edge`` at every corner.
   * - DR8
     - An asynchronous clamp cuts a runt when en falls shortly after a clk rise.
     - medium
     - The disable is taken only at a clk fall, with a time-out for a stuck clk.
     - ``toggle`` bench (case ``late``, project row ``shortest_high``) and ``timeout`` bench (project row ``timeout``).
   * - DR9
     - The locked rows cost about 95 to 100 CPU minutes, and a fault aimed at the duty row would add about 63.
     - medium
     - Faults will aim at short benches. The kit's MOS models need a charge tolerance of 1e-16 to get through the flip-flop edges, which made a 30 us ``osc`` run too slow, so ``osc`` stops at 14 us with a 5 ns step and takes 16 to 27 s (``doc/notes/charge-tolerance.md``).
     - CPU time of ``osc`` and of the whole CI run, stated in the README.
   * - DR10
     - A loop-gain injection of 1 uA reads a gain of 1.2 where 100 nA reads 5.8.
     - medium
     - The injection is swept over plus and minus 100 nA.
     - ``loopgain`` bench.
   * - DR11
     - The tail knee moves from 132 to 310 mV with the current taken as its reference.
     - medium
     - The knee is where the tail current falls 10% below its value at vdd/2, on a copy of the tail device at the same gate voltage.
     - ``tail`` bench and the tests of ``scripts/measure.py``.
   * - DR12
     - Plain stages push by about 50%/V against the 5%/V of the stretch row.
     - low
     - None in this version. The row is printed and gates nothing.
     - ``push`` bench, stretch row ``pushing``.
   * - DR13
     - The divider's reset releases while its rail is still rising and the taps are equal, so it can come up high and the first-edge row could never fail.
     - high
     - The divider is held in reset until en_d is high and the kick node is low. Every switched rail is pulled to vss while disabled. The first edge counts only a clk rise that follows a crossing of q1 and q2.
     - row ``first_edge`` at every corner, ``toggle`` bench (case ``short``) and the tests of ``scripts/measure.py``.
   * - DR14
     - A level-sensitive disable lets clk rise and then clamps it a few ns later when en falls just before a clk rise.
     - medium
     - en is sampled on the falling edge of clk, and the time-out exceeds one clk period at ss_cold.
     - ``toggle`` bench (cases ``before0``, ``before5`` and ``before10``), project rows ``shortest_high`` and ``timeout``.
   * - DR15
     - A fixed stimulus misses its case: a short en pulse that holds no clk fall is never taken, so no second kick happens and the re-enable row passes untested.
     - medium
     - en edges are placed from clk edges found earlier in the same deck, and the bench fails where en_b did not stay high for the time meant.
     - ``toggle`` bench and the tests of ``scripts/measure.py``.

Second review
-------------

A second reading of the plan and the specification gave the case below. It was worked by reading, and nothing was simulated for it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR16
     - The plan judges frequency, first edge and duty on the schematic macro, while the extracted core gets only a frequency row on its own. Layout coupling between q1 and q2 or unequal node loads could shrink the difference that the buffer sees, so that with mismatch it starts late or misses edges, and no row would contain the layout.
     - high
     - Once the core is drawn, ``signoff/wadosc.toml`` gives it its layout, so that ``osc`` runs the whole macro with the extracted core at all three corners and holds ``freq``, ``first_edge`` and ``duty`` (20 samples) to the locked limits there.
     - ``signoff/wadosc.toml`` gives ``wadosc_core`` its layout with ``parasitics = "c"``, so ``osc`` runs the whole macro with the extracted core and holds ``freq``, ``first_edge`` and ``duty`` (20 samples) at every corner.

Review of the first transistor-level design
-------------------------------------------

Four changes were made to the plan while the blocks were first built: the enable as two set-dominant NOR latches with a time-out, the divider as an edge-triggered six-NAND flip-flop whose reset takes en_d (a new port of the buffer), PMOS wells in the buffer on vdd, and NMOS pull-downs on the switched rails. They were reviewed in the same way, on single blocks at tt, ss_cold and ff_hot, and the review found one fault.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR17
     - en falls 20 ns before a clk fall and rises again 3 to 5 ns after it. en_b is high for only 1.5 to 3 ns, en_d falls after en_b has dropped, and the kick node is driven to -0.83 to -0.88 V at tt, so the next kick reaches only 0.17 to 0.47 V. clk stayed clean in that run.
     - low
     - en_d now falls at once when en_b rises and rises a few ns after en_b falls, and the kick reset is 1 um wide. The same sweep then gave -0.55 V and a next kick of 0.64 V for a 1.5 ns pulse, and -0.14 V and 1.02 V from 3.8 ns on (enable and kick blocks at tt).
     - ``toggle_blip_2_5`` and ``toggle_blip_3_4`` benches, cases ``blip2`` to ``blip5`` (en back 2 to 5 ns after the clk fall, paired so that each bench holds a case that makes an en_b pulse at every corner), and project rows ``blip_first_edge_2_5``, ``blip_first_edge_3_4``, ``blip_shortest_high_2_5`` and ``blip_shortest_high_3_4`` at every corner. en_b may stay low through the shortest of them, but the measurement fails unless en is low at the clk fall, en_b is low again within 50 ns of the re-enable, and at least one case of the bench makes an en_b pulse. The figures that follow are those of the single ``toggle`` bench of version 1. At tt three of the four cases made a pulse, the shortest 2.5 ns, the kick node fell to -0.21 V at most, the next kick reached at least 0.90 V, clk rose 0.69 us after the re-enable and no high pulse was shorter than 49.8% of the period (``signoff sim signoff/wadosc.toml toggle --corner tt`` with the extracted core, on commit 40e1f7e with the four blip cases in the working tree).

The review also worked these cases, which held: the disabled current at ff_hot (34 nA from single-block operating points), the time-out at the three corners (3.0 to 4.7 us) and at ff, 1.32 V and -40 C (2.03 us), a reset released while sq_b is high, and the order of the divider reset and the ring release, where the reset lets go 25 to 70 ns before the kick device frees p1 while sq_b is still static.


Review of the layout and verification plan
------------------------------------------

Once every locked row except the model's was met on the schematic, the Layout and Verification sections of the plan were read once more against the circuit as built, the sign-off command's documentation and the locked limits, by reading, one hand calculation of a coupled ring and one ngspice run. The findings and what now covers them are below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR18
     - With the core's layout key set, every simulation takes the core from its extracted GDS, so a fault planted in the core's schematic alone is never simulated and cannot be caught. The flat extracted core also has no stage subcircuit for a model bench to characterise.
     - high
     - The short-bench circuit fault is planted in the buffer, which stays schematic: its analog header gate is wired to en_d in place of en_b. The model bench will characterise stage 1 through the core's ports.
     - Fault ``tests/faults/buffer_header_gate.patch`` in ``signoff/wadosc.toml``, caught by row ``idd_off`` (150 uA against 100 nA at ff_hot in ``signoff sim signoff/wadosc.toml off --corner ff_hot`` on a patched copy). The model bench characterises stage 1 through the core's ports, and its own fault is DR22.
   * - DR19
     - A rail pull-down NMOS drawn in the header's n-well would have its source and drain tied to the well at vdd, a short from vdd to vss.
     - high
     - The pull-down sits in the p-substrate beside the n-well strip, above the substrate tie that runs along the whole core.
     - DRC and LVS of ``wadosc_core`` in ``signoff/wadosc_core.toml``.
   * - DR20
     - DRC and LVS exist only in kinds cells and analog, so a layout fault listed in the models configuration cannot run.
     - medium
     - The layout fault is a fault of ``signoff/wadosc_core.toml`` with ``build = "make layout"`` and ``fails = "lvs"``. It shortens the drain strap of every stage, which opens the drain from the spine and the kick device or dummy.
     - Fault ``tests/faults/drain_strap_short.patch``, caught by LVS (and by DRC) in ``signoff run signoff/wadosc_core.toml``.
   * - DR21
     - Coupling between ring wires counts about three times as much as the same capacitance to ground, and a wrap from p3 to stage 1 that runs beside the other ring wires could take ss_cold below 0.55 MHz.
     - medium
     - The three ring tracks run on Metal3 with equal length and a vss shield line between neighbours, 1 um from each track. The extraction gave 13 fF from each ring node to vss and 0.69, 0.70 and 0.30 fF between p1 and p2, p2 and p3, and p1 and p3 (166 fF of wiring on the whole core), and the node capacitor was set to 15.8 um, which puts the extracted core at 0.994 MHz at tt, 0.586 MHz at ss_cold and 1.557 MHz at ff_hot.
     - Row ``freq`` of ``signoff/wadosc_core.toml`` at every corner, figure ``wadosc_core.wiring_fF`` of its extraction (run ``signoff run signoff/wadosc_core.toml`` at commit 106c62d).

The model bench as built (its recipe is in doc/datasheet.md, section Ring model) was reviewed by a reviewer who had no part in it and got the specification, the Model section of the plan and a description of the recipe with its results. The reviewer read the bench's scripts, ran the model bench twice (tt, and ff_hot at 1.08 V) and worked the rest offline from the logs of those runs. The findings and what now covers them are below. Checked and found sound: the symmetry of the three extracted stages (13.14, 12.82 and 13.13 fF to vss), the model's own transient against an offline integration of the fitted law (1.00413 against 1.00409 MHz), the capacitance method against a ring on the raw DC table, the steady clk period of the macro run, the tap swing of the model against the macro's, the admittance run at 1 MHz, and the unique DC point with the divide-by-two held in reset.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR22
     - The planted capacitor slip of DR18, placed in stage 3, moves no figure of the model. The model bench forces p3 with a voltage source, so neither the DC sweep nor the admittance run sees the capacitor of stage 3, and every fitted parameter and the model's frequency stay as they were (1.004 MHz at tt). The error of -21.0% comes from the macro alone, which the osc bench already catches through freq_typ.
     - medium
     - The slip goes into stage 1, the stage that the bench characterises, in the layout script and the schematic together. C at p1 then falls from 424.7 to 185.6 fF and the model runs at 2.293 MHz against 1.271 MHz for the macro, an error of +80.5% (``signoff sim signoff/wadosc.toml model --corner tt`` on a copy with the patch applied).
     - Fault ``tests/faults/stage1_cap_length.patch`` with ``build = "make layout model"`` and ``fails = "spec:model_freq"`` in ``signoff/wadosc.toml``. DRC and LVS of ``wadosc_core`` pass with the patch applied.
   * - DR23
     - A fixed number of fit rounds can end in a cycle instead of a fixed point. At ff, 1.08 V and 105 C the window alternated between 0.16 to 0.72 V and 0.18 to 0.70 V on the 20 mV sweep grid, the model between 1.430 and 1.419 MHz, and the reported error was +1.96% after five rounds and +1.19% after four or six. A settle bound of 1% on the last round measured the size of the cycle, not convergence.
     - medium
     - Rounds go on until the grid points of a window repeat, at most eight. A cycle is fitted once more over the union of its windows, and a window that never repeats fails the bench. The bench prints the number of rounds and the length of the cycle.
     - Tests of ``settle`` in ``tests/test_model.py`` (a fixed point, a two-window cycle and a window that never repeats), and the model bench at every corner.
   * - DR24
     - The characterisation decks left out the top level's wire loads on q1 to q3 (3 fF each), which the macro carries. A mid-tap capacitor counts at about a quarter of its value at p1, so the model's C was about 0.75 fF low and the model about 0.2% fast.
     - low
     - The decks take those wire loads from the top level, as the macro run takes the top level itself. C at p1 rose from 424.0 to 424.7 fF at tt.
     - Model bench at every corner, test ``test_tap_wiring_from_the_top_level``.


Review of the version 2 plan
----------------------------

Once version 1 met every locked row with its core drawn and extracted, the plan for version 2 (a regulated ring rail, a trim with on-chip calibration, and every block drawn) was read by a reviewer who had no part in it, given the specification, the plan, the kit notes, the circuit as built and its measured figures. It worked by reading and hand calculation and ran no simulation. DR25 to DR29 are its findings. DR30 to DR33 were found in a clean-clone run of the version 1 CI on another machine and in its waveforms. The rail and the repairs are built; the trim and the calibration are not yet, so the parts of DR26 and DR28 that concern them are covered once those blocks exist.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR25
     - The pass device drops out near 0.96 V at ss_cold, and a rail that falls with temperature sits far lower at 105 C. With the 0.5/4 um ring NMOS of version 1, the drop across the load falls to about 0.3 V at ff_hot and the stage gain to about 2 by estimate, so the ring may not start there.
     - high
     - vreg is held to a window by the rail's diode stack: 0.944 V at ss_cold, 0.755 V at tt and 0.628 V at ff_hot. The ring NMOS is widened to 2/4 um, so the ring sits lower on its rail, and the core is redrawn with the same script. With the 0.5/4 um stage on the first rail the gain at ff_hot was 1.97; with the 2/4 um stage it is 3.71 at ff_hot, 5.91 at tt and 9.13 at ss_cold.
     - ``loopgain`` at every corner under the project row ``stage_gain``, ``make crossings`` at ff, 1.08 V and 105 C (doc/crossings.md), ``railloop`` (``vreg_v``) at every corner.
   * - DR26
     - The frequency of version 1 rises 16% at tt, 9% at ff and 22% at ss from -40 to 105 C. A rail slope that cancels tt leaves several percent at ff, so a trimmed accuracy of 3% cannot close at every process corner, and a plain successive-approximation search stops up to one step from its target.
     - high
     - The drift goal is set at tt, with ss and ff measured and stated. The rail falls by about 1.1 mV/K, the steepest slope that its window allows with the present stack, which leaves the drift at tt well outside the 2% goal; the stretch row is printed as unmet and stands in ``signoff/pending``. The search's last comparison belongs to the calibration, which is not built yet.
     - ``drift`` bench under the project stretch row ``drift`` at tt, ``make crossings`` at ss and ff (doc/crossings.md). The calibration bench comes with the trim.
   * - DR27
     - An en_b pulse of a few ns pulls the rail's reference and pass gate off within about 1 ns, the ring drains the decoupling capacitor while the rail restarts, and en_d, which rose while vreg still looked up, has spent the kick, so the divider makes uneven decisions (the 41.5% case of version 1).
     - high
     - The rail's own enable follows a fall of en_b at once and a rise only after 0.48 to 0.87 us, so a pulse shorter than that leaves the reference and vreg up. The flag ``good`` is cleared at once by every rise of en_b, and en_d waits for it, so every re-enable gets a fresh kick with the divider held.
     - ``toggle_blip_2_5`` and ``toggle_blip_3_4`` with the project rows ``blip_first_edge_*`` and ``blip_shortest_high_*`` at every corner, ``powerup`` (project row ``powerup_shortest_high``), ``railstart``.
   * - DR28
     - wadosc_cal holds about 40 flip-flops, whose leakage at the hot corner alone would break the 100 nA disabled row if it sat on the macro's supply.
     - high
     - wadosc_cal will sit on the chip's digital supply, and ``idd_off`` counts the analog macro alone. Not built yet.
     - ``off`` bench (row ``idd_off``) for the analog macro. The leakage of wadosc_cal comes with that block.
   * - DR29
     - A loop broken at a net inside the rail has nothing to break once the rail is drawn and extracted flat, so the stability rows would be lost.
     - medium
     - wadosc_rail has its own feedback input port fb, which the top level joins to vreg, and ``railloop`` breaks the loop between those two ports with a large inductor and couples its test signal through a large capacitor.
     - ``railloop`` under the project rows ``rail_phase_margin`` and ``rail_gain_margin`` at every corner, and the planted fault ``tests/faults/rail_miller_cap.patch`` (the Miller capacitor typed at a tenth of its width), caught by ``rail_phase_margin``.
   * - DR30
     - The two 'tool:' rows of ``signoff/pending`` said that signoff refuses a command bench that reads no netlist. In kind models a command bench may list no cell, and the rules bench with no cell met its rows there.
     - medium
     - The rules bench and its rows ``tie_distance`` and ``wide_space_margin`` move to ``signoff/wadosc.toml``, and the two 'tool:' rows leave ``signoff/pending``. ``make rules`` stays as a convenience.
     - Rows ``tie_distance`` and ``wide_space_margin`` in ``signoff/wadosc.toml``.
   * - DR31
     - The single ``toggle`` bench took 400 to 590 s of CPU a corner on the CI machine and set CI's wall time.
     - medium
     - The cases are split over four benches (``toggle_short_late``, ``toggle_before``, ``toggle_blip_2_5``, ``toggle_blip_3_4``), each with its own undisturbed run, and each run stops at the clk edge that its figures need. Every case, figure and row is kept, the rows that held cases of several benches as one row for each bench (doc/notes/toggle-bench-split.md).
     - The CPU time of each bench, stated in the README.
   * - DR32
     - The end columns of the drawn core had no MIM capacitor, so the capacitor of stage 2 had a neighbour on each side and those of stages 1 and 3 did not.
     - low
     - Each end column carries a dummy cap_cmim of the same size with both plates on vss.
     - DRC and LVS of ``wadosc_core``, and the extracted node capacitance of each ring node.
   * - DR33
     - clk's high level dipped for about 0.5 ns in mid high phase, by 87 mV at tt, 57 mV at ss_cold and 153 mV at ff_hot, when the divider's other latch switched, because the output PMOS sourced from the logic rail, which sagged.
     - low
     - The output driver has its own header and pull-down (doc/notes/clk-high-level-dip.md).
     - ``osc`` prints ``clk_dip_mv``, held by the project row ``clk_dip`` (at most 30 mV) at every corner.

Review of the regulated rail as built
-------------------------------------

Once the regulated rail met its stretch row and every locked row, the rail as built was reviewed with runs outside CI on the macro with the extracted core. The findings, with the repair that the design carries and what covers it, are below. Where the repair is not built yet, the entry says so and the row stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR34
     - With en tied high, a sag of vdd to 0.6 V cleared good while en_b stayed low, so en_d fell with the kick's reset off, and the kick node went to -0.47 to -0.57 V. At ff_hot a 181 ns clk high pulse was cut while vdd passed about 1.0 V.
     - high
     - The kick node is held at vss while the macro runs, by a device whose gate lags en_d by about 0.2 us, and en_b waits for en_d low (doc/notes/brownout-kick-node.md). The charging detector behind good has its own hysteresis.
     - ``railstart_brownout`` with the project rows ``brownout_kick`` (at least -0.1 V), ``brownout_shortest_high`` (at least 40%) and ``brownout_clk_back`` (within 20 us) at every corner, and the planted fault ``tests/faults/kick_hold_gate.patch`` (the hold device's gate on en_d), caught by ``brownout_kick``.
   * - DR35
     - A 0.24 V supply step in 100 ns moves vreg by about 70% of the step and the clk period by up to 9.7% at tt, because the Miller capacitor holds the pass gate to vreg at high frequency.
     - high
     - Not built yet. The pass gate must follow the supply at high frequency, which needs the Miller path from vreg to the gate removed or buffered, slew current at enable and more amplifier headroom at ss_cold (doc/notes/rail-supply-rejection.md, with the attempts made so far).
     - ``railloop`` prints the closed-loop rejection from vdd to vreg (project row ``rail_rejection``, at least 20 dB from 10 kHz to 10 MHz), and ``railstep`` the largest clk period deviation around steps between 1.08 and 1.32 V (project row ``rail_step``, at most 2%), at every corner. Both rows are unmet and stand in ``signoff/pending``.
   * - DR36
     - At ss, 1.08 V, -40 C with fast passives vreg sits at 0.982 V in dropout and moves 31 mV over the supply range.
     - medium
     - Not built yet. A stack level proportional to absolute temperature fixes the slow and cold end, but the stack's timed charge and its charged detector have to be resized with it (doc/notes/rail-dropout-level.md).
     - ``railloop`` under the project rows ``vreg_level`` (at most 0.96 V) and ``vreg_line`` (at most 10 mV) at every corner, and the same rows at the seven crossings of ``make crossings`` (doc/crossings.md). The crossing stands in ``signoff/pending``.
   * - DR37
     - After enable vreg overshot its level by 184 mV at tt and 391 mV at ff_hot, good rose during the overshoot, and the first clk period was 3.2% short at tt.
     - medium
     - The stack is charged from below by a timed extra charge, the reference has a continuous start-up, and good waits for the stack near its level (doc/notes/rail-start-overshoot.md).
     - ``railstart`` measures to the later of good and vreg within 2% of its final level and prints the overshoot (locked rows ``rail_start_enable`` and ``rail_start_powerup``), and ``osc`` prints the first clk period's error (project row ``first_period``, at most 1%), at every corner. At four of the seven crossings the start takes longer than 3 us, and in the supply ramp vreg still overshoots by 132 to 317 mV at the fast crossings at 1.32 V (doc/crossings.md, listed in ``signoff/pending``).
   * - DR38
     - The reference has a zero-current state, its start-up acted only on a rise of run, and good could not tell a dead reference.
     - medium
     - The start-up acts whenever the reference current is low, and good needs a real reference current (doc/notes/rail-zero-current.md).
     - ``railstart`` starts the rail from its reference held at zero current with en high (project row ``rail_start_zero``, within 3 us) at every corner.
   * - DR39
     - The model's agreement fell from +0.88 to +1.69% with version 1 to -3.23 to -1.09% with the regulated rail, 1.8% from the row at tt.
     - low
     - The term that the fit on the rail misses comes with the model work of the trim bank.
     - ``model`` bench, locked row ``model_freq``.
   * - DR40
     - Docs claimed a 1% first period after any enable, no vreg overshoot, a 3 us start everywhere and pushing under 1%/V.
     - low
     - Narrowed to where they hold.
     - doc/crossings.md and push; no bench enables just after the supply ramp.
