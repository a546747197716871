.subckt wadosc_buffer vdd vss en_b en_d kick q1 q2 q3 clk

* headers
* every pmos well sits on vdd, not on a switched rail, so no well floats while the
* macro is disabled and no rail carries the well capacitance
xmha rail_a en_b vdd vdd sg13_lv_pmos w=3u l=0.5u ad=1.02p as=1.02p pd=6.68u ps=6.68u   ; carries the analog current
xmhd rail_d en_b vdd vdd sg13_lv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u   ; logic, current at edges only
xmza rail_a en_b vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmzd rail_d en_b vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmho rail_o en_b vdd vdd sg13_lv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u   ; the size of the logic header that fed the driver, so clk edges stay as they were
xmzo rail_o en_b vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* the output driver has a rail of its own, because rail_d sags while the divider's
* other latch switches in mid high phase, and clk followed it down by up to 0.15 V

* replica stage
xrr1 rail_a rep_mid vss rhigh w=0.5u l=85u b=0
xrr2 rep_mid rep vss rhigh w=0.5u l=85u b=0
xmr rep rep vss vss sg13_lv_nmos w=0.5u l=4u ad=0.17p as=0.17p pd=1.68u ps=1.68u   ; a stage load on the buffer rail sets the tail current

* copy of the replica current
xmc copy rep vss vss sg13_lv_nmos w=0.5u l=32u ad=0.17p as=0.17p pd=1.68u ps=1.68u   ; eight times longer, about 1/8 of the stage current
xmp1 copy copy rail_a vdd sg13_lv_pmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmp2 bias copy rail_a vdd sg13_lv_pmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* diode and tail
xmb bias bias vss vss sg13_lv_nmos w=2u l=32u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmt tail bias vss vss sg13_lv_nmos w=2u l=32u ad=0.68p as=0.68p pd=4.68u ps=4.68u   ; low density, knee 0.14 V at tt and 0.12 V at ss_cold

* pair, mirror and dummy
xm1 load q1 tail vss sg13_lv_nmos w=3u l=0.5u ad=1.02p as=1.02p pd=6.68u ps=6.68u   ; wide and short, a low vgs over a light gate load
xm2 pair_out q2 tail vss sg13_lv_nmos w=3u l=0.5u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xm3 tail q3 tail vss sg13_lv_nmos w=3u l=0.5u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xml1 load load rail_a vdd sg13_lv_pmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xml2 pair_out load rail_a vdd sg13_lv_pmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* level restore
xms restore pair_out rail_a vdd sg13_lv_pmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u   ; pulls restore to the rail, whatever the pair's low level
xmk restore bias vss vss sg13_lv_nmos w=2u l=32u ad=0.68p as=0.68p pd=4.68u ps=4.68u   ; sinks the tail current

* inverters
xmi1n sq restore vss vss sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u   ; long, to limit the crowbar current
xmi1p sq restore rail_d vdd sg13_lv_pmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u   ; while restore moves slowly
xmi2n sq_b sq vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmi2p sq_b sq rail_d vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* reset until en_d is high and the kick is over
xmr5 en_d_n en_d vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmr6 en_d_n en_d rail_d vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmr1 clear_n en_d_n vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmr2 clear_n kick vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmr3 clear_n kick n1 vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmr4 n1 en_d_n rail_d vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* en_d rather than en_b, because en_d rises a few ns after en_b falls and a reset
* on en_b let the divider go for that gap, long enough to cut a runt on clk after
* a short disable, when the rail still held its old state
* the reset lets go at a kick of about 0.45 V, 25 to 70 ns before the kick device
* frees p1, while sq_b is still static, so the first counted edge comes from the ring

* divide-by-two, edge-triggered on the rise of sq_b
xmd1 n2 n5 n15 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmd2 n15 n3 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmd3 n2 n5 rail_d vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmd4 n2 n3 rail_d vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

xmd5 n3 n2 n6 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmd6 n6 clear_n n7 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmd7 n7 sq_b vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmd8 n3 n2 rail_d vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmd9 n3 clear_n rail_d vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmd10 n3 sq_b rail_d vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

xmd11 n4 n3 n8 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmd12 n8 sq_b n9 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmd13 n9 n5 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmd14 n4 n3 rail_d vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmd15 n4 sq_b rail_d vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmd16 n4 n5 rail_d vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

xmd17 n5 n4 n10 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmd18 n10 clear_n n11 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmd19 n11 state_b vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmd20 n5 n4 rail_d vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmd21 n5 clear_n rail_d vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmd22 n5 state_b rail_d vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* n5 takes state_b as its data input, so every counted edge toggles the state

xmd23 state n3 n12 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmd24 n12 state_b vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmd25 state n3 rail_d vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmd26 state state_b rail_d vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

xmd27 state_b state n13 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmd28 n13 clear_n n14 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmd29 n14 n4 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmd30 state_b state rail_d vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmd31 state_b clear_n rail_d vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmd32 state_b n4 rail_d vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* output driver and clamp
xmon clk state_b vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmop clk state_b rail_o vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u   ; drives the 20 fF load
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
xw13 clear_n vss cparasitic c=2f
xw14 n2 vss cparasitic c=1f
xw15 n3 vss cparasitic c=1f
xw16 n4 vss cparasitic c=1f
xw17 n5 vss cparasitic c=1f
xw18 state vss cparasitic c=1f
xw19 state_b vss cparasitic c=2f
xw20 en_d_n vss cparasitic c=1f
xw21 rail_o vss cparasitic c=1f

.ends
