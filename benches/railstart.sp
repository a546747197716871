wadosc ring rail start-up after enable and after a supply ramp

.include ../cells/wadosc.spice

* first run: vdd at its value and en rising at 0.1 us. Second run: vdd ramps from 0
* in 10 us and en follows it through 1 kOhm from a source of the same ramp, which
* ties en to vdd. The voltage across the reference resistor, sense, stands for the
* reference current.
.param vdd=1.2 vstart=1 ton=0.1u enshare=0 tfull=0.11u
vdd vdd 0 pwl(0 {vdd*vstart} 10u {vdd})
ven enp 0 pwl(0 0 {ton} {vdd*enshare} {tfull} {vdd})
ren enp en 1k
cload clk 0 20f
xdut vdd 0 en clk wadosc

.include disabled_start.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vdd en xdut.good xdut.vreg xdut.xrail.sense

tran 5n 4.1u
let vsup = v(vdd)
let good = v(xdut.good)
let vreg = v(xdut.vreg)
let sense = v(xdut.xrail.sense)
wrdata railstart_enable.txt vsup en good vreg sense

alterparam vstart = 0
alterparam ton = 5u
alterparam enshare = 0.5
alterparam tfull = 10u
reset
tran 5n 12.3u
let vsup = v(vdd)
let good = v(xdut.good)
let vreg = v(xdut.vreg)
let sense = v(xdut.xrail.sense)
wrdata railstart_powerup.txt vsup en good vreg sense
.endc
.end
