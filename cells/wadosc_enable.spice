.subckt wadosc_enable vdd vss en clk en_b en_d

* input and clock inverters
xm1 en_n en vdd vdd sg13_lv_pmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xm2 en_n en n1 vss sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xm3 n1 en n2 vss sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xm4 n2 en vss vss sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u
* every pull-down has at least two short devices off in series in both static
* states, because one sg13_lv_nmos leaks about 1 nA at ff_hot and a longer one more

xm5 clk_n clk vdd vdd sg13_lv_pmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xm6 clk_n clk n3 vss sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xm7 n3 clk n4 vss sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xm8 n4 clk vss vss sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u

xm9 clk_late clk_n vdd vdd sg13_lv_pmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xm10 clk_late clk_n n5 vss sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xm11 n5 clk_n n6 vss sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xm12 n6 clk_n vss vss sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u

* time-out
xm13 start_n en_n vdd vdd sg13_lv_pmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xm14 start_n run vdd vdd sg13_lv_pmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xm15 start_n en_n n7 vss sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xm16 n7 en_n n8 vss sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xm17 n8 run n9 vss sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xm18 n9 run vss vss sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u

xm19 timer start_n vdd vdd sg13_lv_pmos w=0.15u l=100u ad=0.051p as=0.051p pd=0.98u ps=0.98u   ; 3.7 us at tt
xm20 timer run vdd vdd sg13_lv_pmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xm21 timer en n10 vss sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xm22 n10 en n11 vss sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xm23 n11 en vss vss sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xc1 timer vss cap_cmim w=14u l=14u                 ; 294 fF
* xm19 charges the timer in saturation, where its current moves less over the
* corners than an rhigh would. It conducts only while en is low and the macro
* still runs, because its gate leaks 5 nA at ff_hot, and xm20 then holds the timer
* high. It is one long device because a chain of shorter ones left tiny inner
* nodes that stalled ngspice (timestep too small).

xm24 expired_n timer vdd vdd sg13_lv_pmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xm25 expired_n timer n12 vss sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xm26 n12 timer n13 vss sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xm27 n13 timer vss vss sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u
* with en low the operating point has the timer high, so expired_n forces the
* run latch off without a clock and no latch is left to a metastable solution

* arm latch
xm28 armed_n en_n vdd vdd sg13_lv_pmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xm29 armed_n en_d vdd vdd sg13_lv_pmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xm30 armed_n clk_late n14 vdd sg13_lv_pmos w=0.2u l=1u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xm31 n14 armed vdd vdd sg13_lv_pmos w=0.2u l=1u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xm32 armed_n en_n n15 vss sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xm33 n15 en_n n16 vss sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xm34 n16 en_d n17 vss sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xm35 n17 clk_late vss vss sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xm36 n17 armed vss vss sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u
* arm from the late clock, so that armed can never meet a clk_n that is still
* high at a clk rise, and clear it with en_d once the disable has gone through

xm37 armed armed_n vdd vdd sg13_lv_pmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xm38 armed armed_n n18 vss sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xm39 n18 armed_n n19 vss sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xm40 n19 armed_n vss vss sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u

* clear on the clk fall
xm41 clear_n armed vdd vdd sg13_lv_pmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xm42 clear_n clk_n vdd vdd sg13_lv_pmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xm43 clear_n armed n20 vss sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xm44 n20 armed n21 vss sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xm45 n21 clk_n vss vss sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u

* run latch, set by en
xm46 run_n en n22 vdd sg13_lv_pmos w=0.2u l=1u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xm47 n22 run vdd vdd sg13_lv_pmos w=0.2u l=1u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xm48 n22 clear_n vdd vdd sg13_lv_pmos w=0.2u l=1u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xm49 n22 expired_n vdd vdd sg13_lv_pmos w=0.2u l=1u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xm50 run_n en n23 vss sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xm51 n23 en n24 vss sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xm52 n24 en vss vss sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xm53 run_n run n25 vss sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xm54 n25 clear_n n26 vss sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xm55 n26 expired_n vss vss sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u

xm56 run run_n vdd vdd sg13_lv_pmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xm57 run run_n n27 vss sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xm58 n27 run_n n28 vss sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xm59 n28 run_n vss vss sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u

* en_b driver
xm60 en_b run vdd vdd sg13_lv_pmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm61 en_b run n29 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u   ; 60 fF falls in 4 to 8 ns
xm62 n29 run n30 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm63 n30 run vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* en_d after en_b
xm64 delay1 en_b vdd vdd sg13_lv_pmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xm65 delay1 en_b n31 vss sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xm66 n31 en_b n32 vss sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xm67 n32 en_b vss vss sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u

xm68 delay2 delay1 vdd vdd sg13_lv_pmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xm69 delay2 delay1 n33 vss sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xm70 n33 delay1 n34 vss sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xm71 n34 delay1 vss vss sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u

xm72 en_d delay2 vdd vdd sg13_lv_pmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm73 en_d delay2 n35 vss sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xm74 n35 delay2 n36 vss sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xm75 n36 en_b vss vss sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u
* xm75 stops the fall of en_d as soon as en_b falls and the kick reset lets go,
* which matters when en rises again just after a clk fall has begun a disable

* wiring
xw1 en_n vss cparasitic c=2f
xw2 clk_n vss cparasitic c=2f
xw3 clk_late vss cparasitic c=2f
xw4 start_n vss cparasitic c=2f
xw5 timer vss cparasitic c=2f
xw6 expired_n vss cparasitic c=2f
xw7 armed_n vss cparasitic c=2f
xw8 armed vss cparasitic c=2f
xw9 clear_n vss cparasitic c=2f
xw10 run_n vss cparasitic c=2f
xw11 run vss cparasitic c=2f
xw12 delay1 vss cparasitic c=2f
xw13 delay2 vss cparasitic c=2f

.ends
