.subckt wadosc_stage rail vss in out mid

* load in two halves, mid-tap to the buffer
xrtop rail mid vss rhigh w=0.5u l=85u b=0          ; 276k, whole load 551k sets 1.4 uA at tt
xrbot mid out vss rhigh w=0.5u l=85u b=0

* gain device
xm1 out in vss vss sg13_lv_nmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* wide for the regulated rail, so the ring sits low and leaves enough drop on the load
* for a gain above 3 at ff_hot

* node capacitance
xc1 out vss cap_cmim w=15.3u l=15.3u                ; 351 fF, about 90% of the node

.ends

.subckt wadosc_core vdd vss en_b kick p1 p2 p3 q1 q2 q3

* header
xmh rail en_b vdd vdd sg13_lv_pmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmz rail en_b vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* the rail is pulled to vss while disabled, so no ring node is left to leakage

* ring
x1 rail vss p3 p1 q1 wadosc_stage
x2 rail vss p1 p2 q2 wadosc_stage
x3 rail vss p2 p3 q3 wadosc_stage

* kick on p1, equal dummies on p2 and p3
xmk p1 kick vss vss sg13_lv_nmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmd2 p2 vss vss vss sg13_lv_nmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmd3 p3 vss vss vss sg13_lv_nmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* end-column capacitors, so every stage capacitor has a neighbour on each side
xcd1 vss vss cap_cmim w=15.3u l=15.3u
xcd2 vss vss cap_cmim w=15.3u l=15.3u

.ends
