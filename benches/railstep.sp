wadosc running through supply steps between 1.08 and 1.32 V

.include ../cells/wadosc.spice

* vdd steps the same way at every corner, whatever the corner's own vdd. It holds
* 1.08 V until the clock has settled, is at 1.32 V from 9 us and at 1.08 V again
* from 16 us, with edges of 100 ns through the source's own 5 Ohm. At ss_cold this
* leaves one clk rise to spare before the first step and after the second, where
* rail.py needs four. en rises at 0.5 us and then follows the source through 1 kOhm,
* so it never stands above vdd.
.param vdd=1.2 vlow=1.08 vhigh=1.32 tup=9u tdown=16u
vsource source 0 pwl(0 {vlow} {tup} {vlow} {tup+0.1u} {vhigh} {tdown} {vhigh} {tdown+0.1u} {vlow})
rsource source vdd 5
ven enp 0 pwl(0 0 0.5u 0 0.51u {vlow} {tup} {vlow} {tup+0.1u} {vhigh} {tdown} {vhigh} {tdown+0.1u} {vlow})
ren enp en 1k
cload clk 0 20f
xdut vdd 0 en clk wadosc

.include disabled_start.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vdd clk xdut.vreg
tran 5n 24u
let vsup = v(vdd)
let vreg = v(xdut.vreg)
wrdata railstep.txt vsup clk vreg
.endc
.end
