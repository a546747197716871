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

* hold while running
xm4 kick hold vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u   ; en_d can fall within 1 ns while en_b stays low
xr2 en_d hold vss rhigh w=0.5u l=33u b=9            ; 1 Mohm
xc2 hold vss cap_cmim w=11.5u l=11.5u               ; 200 fF, hold lags en_d by 0.2 us
xm5 hold kick vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm6 hold en_b vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* en_d falls when good falls in a supply sag, and before that it follows vdd down,
* so the reset on en_b alone left the kick node at -0.47 to -0.57 V. The hold keeps
* it at vss from the end of each kick, because xm5 lets hold rise only once the kick
* node is below about 0.3 V, and xm6 clears hold on every rise of en_b. After en_d
* falls with good, hold is below 0.1 V within 0.75 us, so the next kick is whole.

* wiring
xw1 kick vss cparasitic c=2f
xw2 k1 vss cparasitic c=1f
xw3 hold vss cparasitic c=1f

.ends
