.subckt wadosc_kick vss en_b en_d kick

* differentiator
xc1 en_d kick cap_cmim w=14u l=14u                  ; 294 fF, kick peak 0.9 of vdd
xr1 kick k1 vss rhigh w=0.5u l=60u b=0              ; 195k at tt
xm1 k1 en_d k2 vss sg13_lv_nmos w=0.15u l=8.2u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xm2 k2 en_d vss vss sg13_lv_nmos w=0.15u l=8.2u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* most of the discharge resistance is the long NMOS pair, whose resistance rises
* with temperature against the falling rhigh, so p1 is held low for 0.28 to 0.32 us
* at all three corners where an rhigh alone gave 0.21 to 0.39 us

* reset
xm3 kick en_b vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u   ; wide, so the kick node dips only about 0.14 V when en_d falls

* wiring
xw1 kick vss cparasitic c=2f
xw2 k1 vss cparasitic c=1f

.ends
