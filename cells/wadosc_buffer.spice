.subckt wadosc_buffer vdd vss en_b kick q1 q2 q3 clk

* headers
xmha rail_a en_b vdd vdd sg13_lv_pmos w=3u l=0.5u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmhd rail_d en_b vdd vdd sg13_lv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* replica stage
xrr1 rail_a rep_mid vss rhigh w=0.5u l=85u b=0
xrr2 rep_mid rep vss rhigh w=0.5u l=85u b=0
xmr rep rep vss vss sg13_lv_nmos w=0.5u l=4u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* copy of the replica current
xmc copy rep vss vss sg13_lv_nmos w=0.5u l=32u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmp1 copy copy rail_a rail_a sg13_lv_pmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmp2 bias copy rail_a rail_a sg13_lv_pmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* diode and tail
xmb bias bias vss vss sg13_lv_nmos w=2u l=32u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmt tail bias vss vss sg13_lv_nmos w=2u l=32u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* pair, mirror and dummy
xm1 load q1 tail vss sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm2 pair_out q2 tail vss sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm3 tail q3 tail vss sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xml1 load load rail_a rail_a sg13_lv_pmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xml2 pair_out load rail_a rail_a sg13_lv_pmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* level restore
xms restore pair_out rail_a rail_a sg13_lv_pmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmk restore bias vss vss sg13_lv_nmos w=2u l=32u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* inverters
xmi1n sq restore vss vss sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmi1p sq restore rail_d rail_d sg13_lv_pmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmi2n sq_b sq vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmi2p sq_b sq rail_d rail_d sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* reset while en_b is high or the kick is on
xmkp kick_b en_b rail_d rail_d sg13_lv_pmos w=0.15u l=4u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmkn kick_b kick vss vss sg13_lv_nmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmke kick_b en_b vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmrn rst kick_b vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmrp rst kick_b rail_d rail_d sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* divide-by-two, toggles when sq_b falls
xmuh1 up_hold_p down_hold rail_d rail_d sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmuh2 up_hold up up_hold_p rail_d sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmuh3 up_hold down_hold vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmuh4 up_hold up vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u

xmup1 up_p1 rst rail_d rail_d sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmup2 up_p2 up_hold up_p1 rail_d sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmup3 up sq_b up_p2 rail_d sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmup4 up rst vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmup5 up up_hold vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmup6 up sq_b vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u

xmdn1 down_p1 down_hold rail_d rail_d sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmdn2 down_p2 up down_p1 rail_d sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmdn3 down sq_b down_p2 rail_d sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmdn4 down down_hold vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmdn5 down up vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmdn6 down sq_b vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u

xmdh1 down_hold_p1 rst rail_d rail_d sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmdh2 down_hold_p2 state down_hold_p1 rail_d sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmdh3 down_hold down down_hold_p2 rail_d sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmdh4 down_hold rst vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmdh5 down_hold state vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmdh6 down_hold down vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u

xmsb1 state_b_p state rail_d rail_d sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmsb2 state_b up state_b_p rail_d sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmsb3 state_b state vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmsb4 state_b up vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u

xmst1 state_p1 rst rail_d rail_d sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmst2 state_p2 state_b state_p1 rail_d sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmst3 state down state_p2 rail_d sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmst4 state rst vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmst5 state state_b vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmst6 state down vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* output driver and clamp
xmon clk state_b vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmop clk state_b rail_d rail_d sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmcl clk en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* wiring
xw1 rail_a vss cparasitic c=2f
xw2 rail_d vss cparasitic c=2f
xw3 rep_mid vss cparasitic c=2f
xw4 rep vss cparasitic c=2f
xw5 copy vss cparasitic c=2f
xw6 bias vss cparasitic c=2f
xw7 tail vss cparasitic c=2f
xw8 load vss cparasitic c=2f
xw9 pair_out vss cparasitic c=2f
xw10 restore vss cparasitic c=2f
xw11 sq vss cparasitic c=2f
xw12 sq_b vss cparasitic c=2f
xw13 kick_b vss cparasitic c=2f
xw14 rst vss cparasitic c=2f
xw15 up_hold vss cparasitic c=2f
xw16 up vss cparasitic c=2f
xw17 down vss cparasitic c=2f
xw18 down_hold vss cparasitic c=2f
xw19 state_b vss cparasitic c=2f
xw20 state vss cparasitic c=2f

.ends
