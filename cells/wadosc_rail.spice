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
xc2 run start cap_cmim w=4u l=4u
xm19 pbias start vss vss sg13_lv_nmos w=0.15u l=2u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xm20 start nbias vss vss sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm21 start off vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* the rise of run lifts start, and xm19 pulls pbias down until the reference
* current discharges start through xm20. At ff_hot the subthreshold current of
* xm19 adds about 8 nA to the reference and lifts vreg by about 35 mV.

* reference voltage
xm22 ref pbias supply vdd sg13_lv_pmos w=1.5u l=6u ad=0.51p as=0.51p pd=3.68u ps=3.68u   ; the reference current
xm23 ref ref stack1 vss sg13_lv_nmos w=1.15u l=24u ad=0.391p as=0.391p pd=2.98u ps=2.98u
xm24 stack1 stack1 stack2 vss sg13_lv_nmos w=1.15u l=24u ad=0.391p as=0.391p pd=2.98u ps=2.98u
xm25 stack2 stack2 vss vss sg13_lv_nmos w=1.15u l=24u ad=0.391p as=0.391p pd=2.98u ps=2.98u

* stack charging
xm26 charging pbias supply vdd sg13_lv_pmos w=0.3u l=6u ad=0.102p as=0.102p pd=1.28u ps=1.28u   ; 0.2 of xm22
xm27 charging stack2 vss vss sg13_lv_nmos w=0.4u l=24u ad=0.136p as=0.136p pd=1.48u ps=1.48u   ; 0.35 of xm25
xm28 charged charging n6 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm29 charged charging n7 vdd sg13_lv_pmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm30 ref pbias extra vdd sg13_lv_pmos w=1.5u l=6u ad=0.51p as=0.51p pd=3.68u ps=3.68u
xm31 extra charged supply vdd sg13_lv_pmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* the stack charges in several us on the reference current alone, so xm30 doubles
* it until the bottom diode carries 0.57 of its final current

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
xm60 good waiting vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm61 good level_b n4 vdd sg13_lv_pmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm62 n4 waiting n5 vdd sg13_lv_pmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm63 n5 en_b vdd vdd sg13_lv_pmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* charging detector hysteresis
xm64 n6 charging vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm65 n7 charging supply vdd sg13_lv_pmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm66 n6 charged supply vss sg13_lv_nmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm67 n7 charged vss vdd sg13_lv_pmos w=0.3u l=2u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm68 waiting charged vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm69 waiting charged supply vdd sg13_lv_pmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* xm28 and xm29 with xm64 to xm67 form a schmitt trigger, so charged and good do not
* chatter while the slow charging node crosses back in a sag. The feedback devices
* are long to keep the window near 0.23 V at tt, which delays good at enable by up
* to 0.1 us.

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
xw16 charged vss cparasitic c=1f
xw17 extra vss cparasitic c=1f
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
xw29 waiting vss cparasitic c=1f

.ends
