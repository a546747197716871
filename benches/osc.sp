wadosc start-up, frequency, duty and current

.include ../cells/wadosc.spice

.param vdd=1.2
vdd vdd 0 {vdd}
ven enp 0 pwl(0 0 0.5u 0 0.51u {vdd})
ren enp en 1k
cload clk 0 20f
xdut vdd 0 en clk wadosc

.include disabled_start.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vdd en clk xdut.q1 xdut.q2 xdut.vreg vdd#branch
tran 5n 12.5u
let vsup = v(vdd)
let q1 = v(xdut.q1)
let q2 = v(xdut.q2)
let idd = -i(vdd)
let vreg = v(xdut.vreg)
wrdata osc.txt vsup en clk q1 q2 idd vreg
.endc
.end
