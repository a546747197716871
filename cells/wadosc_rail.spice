.subckt wadosc_rail vdd vss en_b fb vreg good

* enable, on at once and off after a delay
xm1 on en_b vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm2 on en_b vdd vdd sg13_lv_pmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm3 lag on n3 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm56 n3 on vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm4 lag on vdd vdd sg13_lv_pmos w=0.15u l=10u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xc1 lag vss cap_cmim w=20u l=20u                    ; 600 fF, off rises 0.5 to 0.9 us after en_b
xm5 run lag vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm6 run lag vdd vdd sg13_lv_pmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm7 off run n4 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm57 n4 run vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm8 off run vdd vdd sg13_lv_pmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* header
xm9 supply off vdd vdd sg13_lv_pmos w=0.5u l=0.3u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm10 supply off vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* current reference
xm11 nbias nbias vss vss sg13_lv_nmos w=0.5u l=2u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm12 cascode cascode nbias vss sg13_lv_nmos w=0.5u l=2u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm13 inner nbias sense vss sg13_lv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u   ; eight times xm11
xm14 pbias cascode inner vss sg13_lv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xr1 sense vss vss rhigh w=0.5u l=61u b=9            ; 1.8 Mohm, 40 nA at tt
xm15 pbias pbias supply vdd sg13_lv_pmos w=0.5u l=2u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm16 cascode pbias supply vdd sg13_lv_pmos w=0.5u l=2u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* start-up
xc2 run start cap_cmim w=4u l=4u
xm17 pbias start vss vss sg13_lv_nmos w=0.15u l=2u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xm18 start nbias vss vss sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm19 start off vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* reference voltage
xm20 ref pbias supply vdd sg13_lv_pmos w=1.5u l=6u ad=0.51p as=0.51p pd=3.68u ps=3.68u
xm21 ref ref stack1 vss sg13_lv_nmos w=1.15u l=24u ad=0.391p as=0.391p pd=2.98u ps=2.98u
xm22 stack1 stack1 stack2 vss sg13_lv_nmos w=1.15u l=24u ad=0.391p as=0.391p pd=2.98u ps=2.98u
xm23 stack2 stack2 vss vss sg13_lv_nmos w=1.15u l=24u ad=0.391p as=0.391p pd=2.98u ps=2.98u

* reference settled
xm24 settled pbias supply vdd sg13_lv_pmos w=0.3u l=6u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm25 settled stack2 vss vss sg13_lv_nmos w=0.4u l=24u ad=0.136p as=0.136p pd=1.48u ps=1.48u
xm26 settled_b settled vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm27 settled_b settled supply vdd sg13_lv_pmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm28 ref pbias charge vdd sg13_lv_pmos w=1.5u l=6u ad=0.51p as=0.51p pd=3.68u ps=3.68u
xm29 charge settled_b supply vdd sg13_lv_pmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* amplifier
xm30 tail nbias sink vss sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm31 sink run vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm32 tail nbias boost vss sg13_lv_nmos w=6u l=2u ad=2.04p as=2.04p pd=12.68u ps=12.68u
xm33 boost level_b sink vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm34 mirror fb tail vss sg13_lv_nmos w=0.5u l=4u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm35 gate ref tail vss sg13_lv_nmos w=0.5u l=4u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm36 mirror mirror vdd vdd sg13_lv_pmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm37 gate mirror vdd vdd sg13_lv_pmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xc3 gate vreg cap_cmim w=15u l=15u                  ; 340 fF

* pass device and decoupling
xm38 pass off vdd vdd sg13_lv_pmos w=4u l=0.3u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xm39 vreg gate pass vdd sg13_lv_pmos w=16u l=1u ad=5.44p as=5.44p pd=32.68u ps=32.68u
xc4 vreg vss cap_cmim w=36u l=36u                   ; 1.9 pF

* rail off
xm40 gate run vdd vdd sg13_lv_pmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm41 mirror run vdd vdd sg13_lv_pmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm63 detect run vdd vdd sg13_lv_pmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm42 vreg off vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* level detector
xm43 detect_tail nbias sink vss sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm44 detect fb detect_tail vss sg13_lv_nmos w=0.5u l=4u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm45 supply ref detect_tail vss sg13_lv_nmos w=0.5u l=4u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm46 detect detect supply vdd sg13_lv_pmos w=0.5u l=1u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm47 level detect supply vdd sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xm48 level nbias vss vss sg13_lv_nmos w=0.5u l=2u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm49 level nbias hold vss sg13_lv_nmos w=0.75u l=2u ad=0.255p as=0.255p pd=2.18u ps=2.18u
xm58 hold level_b vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm59 level off vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm60 level_b level n5 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm62 n5 level vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm61 level_b level vdd vdd sg13_lv_pmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* flag
xm50 good en_b vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm51 good level_b vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm52 good settled vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm53 good level_b n1 vdd sg13_lv_pmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm54 n1 settled n2 vdd sg13_lv_pmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm55 n2 en_b vdd vdd sg13_lv_pmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u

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
xw15 settled vss cparasitic c=1f
xw16 settled_b vss cparasitic c=1f
xw17 charge vss cparasitic c=1f
xw18 tail vss cparasitic c=1f
xw19 sink vss cparasitic c=1f
xw20 boost vss cparasitic c=1f
xw21 mirror vss cparasitic c=2f
xw22 gate vss cparasitic c=2f
xw23 pass vss cparasitic c=1f
xw24 level vss cparasitic c=1f
xw27 detect_tail vss cparasitic c=1f
xw28 detect vss cparasitic c=1f
xw25 hold vss cparasitic c=1f
xw26 level_b vss cparasitic c=1f

.ends
