.subckt wadosc_enable vdd vss en clk good en_b en_d

* logic devices are nmos 0.3u/0.13u and pmos 0.3u/0.3u, the sizes of least leakage
* at ff_hot (about 1 nA and 0.5 nA off), because this block never loses its supply

* master latch, follows en while clk is high, set at once by en
xm1 m_n en vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm2 m_n hold_m vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm3 m_n hold_m n1 vdd sg13_lv_pmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm4 n1 en vdd vdd sg13_lv_pmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u

xm5 hold_m m_n vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm6 hold_m clk vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm7 hold_m run_n vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm8 hold_m m_n n2 vdd sg13_lv_pmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm9 n2 clk n3 vdd sg13_lv_pmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm10 n3 run_n vdd vdd sg13_lv_pmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* run_n clears the master too, so that the disabled state has one operating point

xm11 m m_n vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm12 m m_n vdd vdd sg13_lv_pmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* clear request, master low while clk is low
xm13 clear m vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm14 clear clk vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm15 clear clk n4 vdd sg13_lv_pmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm16 n4 m vdd vdd sg13_lv_pmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* run latch, set at once by en, cleared by the request or the time-out
xm17 run_n en vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm18 run_n hold_r vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm19 run_n hold_r n5 vdd sg13_lv_pmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm20 n5 en vdd vdd sg13_lv_pmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u

xm21 hold_r run_n vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm22 hold_r clear vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm23 hold_r expired vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm24 hold_r run_n n6 vdd sg13_lv_pmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm25 n6 clear n7 vdd sg13_lv_pmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm26 n7 expired vdd vdd sg13_lv_pmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* time-out, runs while en is low and the macro still runs
xm27 go run_n vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm28 go en vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm29 go en n8 vdd sg13_lv_pmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm30 n8 run_n vdd vdd sg13_lv_pmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u

xm31 go_n go vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm32 go_n go vdd vdd sg13_lv_pmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u

xm33 timer go_n vdd vdd sg13_lv_pmos w=0.15u l=100u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xm34 timer go_n vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xc1 timer vss cap_cmim w=14u l=14u
* one long pmos in saturation charges 294 fF to mid-supply in about 3.6 us at tt, and
* its current moves less over the corners than that of an rhigh

xm35 expired_n timer vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm36 expired_n timer vdd vdd sg13_lv_pmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm37 expired expired_n vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm38 expired expired_n vdd vdd sg13_lv_pmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* en_b driver, about 50 fF of header gates and wire
xm39 run run_n vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm40 run run_n vdd vdd sg13_lv_pmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm41 en_b run n10 vss sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
xm51 n10 delay1 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm52 n10 en_d_low vss vss sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
xm42 en_b run vdd vdd sg13_lv_pmos w=1.2u l=0.3u ad=0.408p as=0.408p pd=3.08u ps=3.08u
* en_b falls only while en_d is low or delay1 is high, so an en_b pulse of a few ns
* lasts until en_d has fallen. A blip of 2 ns let en_d finish its fall with the kick
* reset already off, and the kick node went to -0.2 V.

* en_d fallen
xm53 en_d_low en_d vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm54 en_d_low en_d vdd vdd sg13_lv_pmos w=0.15u l=2u ad=0.051p as=0.051p pd=0.98u ps=0.98u   ; slow, so en_d is near vss before en_b falls

* en_d rises a few ns after en_b falls once good is high, and falls at once when
* en_b rises or good falls
xm43 delay1 en_b vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm44 delay1 en_b vdd vdd sg13_lv_pmos w=0.3u l=2u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm45 delay2 delay1 n9 vss sg13_lv_nmos w=0.3u l=2u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm49 n9 good vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm46 delay2 delay1 vdd vdd sg13_lv_pmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm50 delay2 good vdd vdd sg13_lv_pmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm47 en_d delay2 vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xm48 en_d delay2 vdd vdd sg13_lv_pmos w=1.2u l=0.3u ad=0.408p as=0.408p pd=3.08u ps=3.08u
* the kick reset on en_b must let go before en_d rises and hold before en_d falls,
* also for an en_b pulse of a few ns, or the kick node is driven below vss

* wiring
xw1 m_n vss cparasitic c=1f
xw2 hold_m vss cparasitic c=1f
xw3 m vss cparasitic c=1f
xw4 clear vss cparasitic c=1f
xw5 run_n vss cparasitic c=1f
xw6 hold_r vss cparasitic c=1f
xw7 go vss cparasitic c=1f
xw8 go_n vss cparasitic c=1f
xw9 timer vss cparasitic c=2f
xw10 expired_n vss cparasitic c=1f
xw11 expired vss cparasitic c=1f
xw12 run vss cparasitic c=1f
xw13 delay1 vss cparasitic c=1f
xw14 delay2 vss cparasitic c=1f
xw15 en_d_low vss cparasitic c=1f

.ends
