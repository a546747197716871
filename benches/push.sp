wadosc frequency pushing over the supply range

.include ../cells/wadosc.spice

* one run at each end of the supply range, each enabled at 0.2 us and measured
* over its last five clk periods, once the rail has settled
.param vdd=1.2 scale=1
vdd vdd 0 {vdd*scale}
ven enp 0 pwl(0 0 0.2u 0 0.21u {vdd*scale})
ren enp en 1k
cload clk 0 20f
xdut vdd 0 en clk wadosc

.include disabled_start.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vdd en clk
alterparam scale = 0.9
reset
tran 5n 8.5u
let vsup = v(vdd)
wrdata push_low.txt vsup en clk

alterparam scale = 1.1
reset
tran 5n 8.5u
let vsup = v(vdd)
wrdata push_high.txt vsup en clk
.endc
.end
