.subckt wadosc_rail vdd vss en_b fb vreg good

* enable, on at once and off after a delay
xm1 on en_b vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm2 on en_b vdd vdd sg13_lv_pmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm3 lag on n1 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm4 n1 on vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm5 lag on vdd vdd sg13_lv_pmos w=0.15u l=10u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xc1 lag vss cap_cmim w=20u l=20u                    ; 600 fF, off rises 0.48 to 0.87 us after en_b
xm6 run lag vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm7 run lag vdd vdd sg13_lv_pmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm8 off run n2 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm9 n2 run vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm10 off run vdd vdd sg13_lv_pmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* an en_b pulse shorter than the delay leaves the rail up, so a short disable
* does not drain the ring's supply, while good still falls with en_b

* header
xm11 supply off vdd vdd sg13_lv_pmos w=0.5u l=0.3u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm12 supply off vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* the long nmos below leak tens of nA at ff_hot with their gates at vss, so they
* sit behind this header

* current reference
xm13 nbias nbias vss vss sg13_lv_nmos w=0.5u l=2u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm14 cascode cascode nbias vss sg13_lv_nmos w=0.5u l=2u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm15 inner nbias sense vss sg13_lv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xm16 pbias cascode inner vss sg13_lv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u   ; holds the drain of xm15 at the level of xm13
xr1 sense vss vss rhigh w=0.5u l=61u b=9            ; 1.8 Mohm, 40 nA at tt
xm17 pbias pbias supply vdd sg13_lv_pmos w=0.5u l=2u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm18 cascode pbias supply vdd sg13_lv_pmos w=0.5u l=2u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* start-up
xc5 supply pbias cap_cmim w=6u l=6u                 ; 55 fF, so pbias starts near supply when the header turns on
xm70 start vss supply vdd sg13_lv_pmos w=0.15u l=70u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xm71 start start vss vss sg13_lv_nmos w=0.3u l=2u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm19 pbias start vss vss sg13_lv_nmos w=0.6u l=2u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xm20 start nbias vss vss sg13_lv_nmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xm21 start off vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* xm70 feeds start at any time the rail is enabled, and xm19 copies it into pbias
* until the reference current through xm20 takes it over, so a reference held at
* zero current with en high restarts, and the kick ends below the final current.
* xm19 still adds a few nA at ff_hot, about 10 mV on vreg.

* reference voltage
xm22 ref pbias supply vdd sg13_lv_pmos w=1.5u l=6u ad=0.51p as=0.51p pd=3.68u ps=3.68u   ; the reference current
xm23 ref ref stack1 vss sg13_lv_nmos w=1.15u l=24u ad=0.391p as=0.391p pd=2.98u ps=2.98u
xm24 stack1 stack1 stack2 vss sg13_lv_nmos w=1.15u l=24u ad=0.391p as=0.391p pd=2.98u ps=2.98u
xm25 stack2 stack2 vss vss sg13_lv_nmos w=1.15u l=24u ad=0.391p as=0.391p pd=2.98u ps=2.98u

* stack charging
xm72 soft pbias supply vdd sg13_lv_pmos w=0.75u l=6u ad=0.255p as=0.255p pd=2.18u ps=2.18u
xc6 soft vss cap_cmim w=7u l=7u                     ; 74 fF
xm73 soft off vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm74 soft start vss vss sg13_lv_nmos w=0.3u l=2u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm75 boosting soft vss vss sg13_lv_nmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm76 boosting soft supply vdd sg13_lv_pmos w=0.15u l=6u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xm77 cutoff boosting vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm78 cutoff boosting supply vdd sg13_lv_pmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm30 ref pbias extra vdd sg13_lv_pmos w=0.6u l=6u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xm31 extra cutoff supply vdd sg13_lv_pmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* xm30 adds charge to the stack until soft reaches the threshold of xm75. Both
* currents are copies of pbias, so the charge is set by xc6 and their ratio, and the
* reference's own overshoot at enable does not add to it. The charge is about half
* of what the stack holds, so the stack comes up from below. The timer restarts
* while the start-up acts.

* stack charged
xm26 filling pbias supply vdd sg13_lv_pmos w=1.1u l=6u ad=0.374p as=0.374p pd=2.88u ps=2.88u
xm27 filling stack2 vss vss sg13_lv_nmos w=1.15u l=24u ad=0.391p as=0.391p pd=2.98u ps=2.98u   ; as xm25, so the ratio holds at every corner
xm79 filling cutoff supply vdd sg13_lv_pmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm80 filled filling supply vdd sg13_lv_pmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm81 filled nbias vss vss sg13_lv_nmos w=0.3u l=4u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm82 filled boosting vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm83 filling filled n8 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm84 n8 stack2 vss vss sg13_lv_nmos w=0.3u l=24u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm85 charging filled vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm86 charging filled supply vdd sg13_lv_pmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* charging stays high until the bottom diode carries about two thirds of the stack
* current. It is also held high while xm30 charges and while the reference is dead,
* since cutoff and boosting follow start. xm80 trips at supply less a threshold, so
* filling has little to swing.

* amplifier
xm32 tail nbias sink vss sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u   ; four times the reference current
xm33 sink run vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm34 tail nbias boost vss sg13_lv_nmos w=6u l=2u ad=2.04p as=2.04p pd=12.68u ps=12.68u   ; three times more until vreg is up
xm35 boost level_b sink vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm36 mirror fb tail vss sg13_lv_nmos w=0.5u l=4u ad=0.17p as=0.17p pd=1.68u ps=1.68u   ; narrow, so the tail keeps 0.1 V at ss_cold
xm37 gate ref tail vss sg13_lv_nmos w=0.5u l=4u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm38 mirror mirror vdd vdd sg13_lv_pmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm39 gate mirror vdd vdd sg13_lv_pmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xc3 gate vreg cap_cmim w=15u l=15u                  ; 340 fF

* pass device and decoupling
xm40 pass off vdd vdd sg13_lv_pmos w=4u l=0.3u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xm41 vreg gate pass vdd sg13_lv_pmos w=16u l=1u ad=5.44p as=5.44p pd=32.68u ps=32.68u   ; wide, so the gate stays high enough for xm37 at ss_cold
xc4 vreg vss cap_cmim w=36u l=36u                   ; 1.9 pF

* rail off
xm42 gate run vdd vdd sg13_lv_pmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm43 mirror run vdd vdd sg13_lv_pmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm44 detect run vdd vdd sg13_lv_pmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm45 vreg off vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* detect starts high, so level cannot rise while the header charges supply

* level detector
xm46 detect_tail nbias sink vss sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm47 detect fb detect_tail vss sg13_lv_nmos w=0.5u l=4u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm48 supply ref detect_tail vss sg13_lv_nmos w=0.5u l=4u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm49 detect detect supply vdd sg13_lv_pmos w=0.5u l=1u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm50 level detect supply vdd sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xm51 level nbias vss vss sg13_lv_nmos w=0.5u l=2u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm52 level nbias hold vss sg13_lv_nmos w=0.75u l=2u ad=0.255p as=0.255p pd=2.18u ps=2.18u
xm53 hold level_b vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm54 level off vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm55 level_b level n3 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm56 n3 level vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm57 level_b level vdd vdd sg13_lv_pmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* level rises when fb comes within about 30 mV of ref and falls only 115 mV below
* it, so ripple on vreg never clears it

* flag
xm58 good en_b vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm59 good level_b vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm60 good charging vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm61 good level_b n4 vdd sg13_lv_pmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm62 n4 charging n5 vdd sg13_lv_pmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm63 n5 en_b vdd vdd sg13_lv_pmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* wiring
xw1 on vss cparasitic c=1f
xw2 lag vss cparasitic c=1f
xw3 run vss cparasitic c=2f
xw4 off vss cparasitic c=3f
xw5 supply vss cparasitic c=3f
xw6 nbias vss cparasitic c=3f
xw7 cascode vss cparasitic c=1f
xw8 inner vss cparasitic c=1f
xw9 sense vss cparasitic c=2f
xw10 pbias vss cparasitic c=3f
xw11 start vss cparasitic c=1f
xw12 ref vss cparasitic c=2f
xw13 stack1 vss cparasitic c=1f
xw14 stack2 vss cparasitic c=1f
xw15 charging vss cparasitic c=1f
xw17 extra vss cparasitic c=1f
xw30 soft vss cparasitic c=1f
xw31 boosting vss cparasitic c=1f
xw32 cutoff vss cparasitic c=1f
xw33 filling vss cparasitic c=1f
xw34 filled vss cparasitic c=1f
xw35 n8 vss cparasitic c=1f
xw18 tail vss cparasitic c=1f
xw19 sink vss cparasitic c=1f
xw20 boost vss cparasitic c=1f
xw21 mirror vss cparasitic c=2f
xw22 gate vss cparasitic c=2f
xw23 pass vss cparasitic c=1f
xw24 detect_tail vss cparasitic c=1f
xw25 detect vss cparasitic c=1f
xw26 level vss cparasitic c=1f
xw27 hold vss cparasitic c=1f
xw28 level_b vss cparasitic c=1f

.ends
