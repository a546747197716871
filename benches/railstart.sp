wadosc ring rail start-up after enable, after a supply ramp and from a dead reference

.include ../cells/wadosc.spice

* first run: vdd at its value and en rising at 0.1 us. Second run: vdd ramps from 0
* in 1 us and en follows it through 1 kOhm from a source of the same ramp, which ties
* en to vdd. A slower ramp lets the rail settle before vdd reaches 90%, and then
* there is nothing to measure. Third run: en high from the start and the reference
* held at zero current until 0.1 us. The voltage across the reference resistor,
* sense, stands for the reference current.
.param vdd=1.2 vstart=1 tramp=10u enstart=0 ton=0.1u enshare=0 tfull=0.11u held=0
vdd vdd 0 pwl(0 {vdd*vstart} {tramp} {vdd})
ven enp 0 pwl(0 {vdd*enstart} {ton} {vdd*enshare} {tfull} {vdd})
ren enp en 1k
cload clk 0 20f
xdut vdd 0 en clk wadosc

* dead reference, held through switches on its own nodes and let go at 0.1 us
vhold release 0 pwl(0 {held} 0.1u {held} 0.11u 0)
.model holder sw vt=0.5 vh=0.1 ron=1k roff=1e12
shold1 xdut.xrail.nbias 0 release 0 holder
shold2 xdut.xrail.cascode 0 release 0 holder
shold3 xdut.xrail.pbias xdut.xrail.supply release 0 holder

.include disabled_start.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vdd en release xdut.good xdut.vreg xdut.xrail.sense

tran 5n 4.1u
let vsup = v(vdd)
let good = v(xdut.good)
let vreg = v(xdut.vreg)
let sense = v(xdut.xrail.sense)
wrdata railstart_enable.txt vsup en good vreg sense

alterparam vstart = 0
alterparam tramp = 1u
alterparam ton = 0.5u
alterparam enshare = 0.5
alterparam tfull = 1u
reset
tran 5n 5u
let vsup = v(vdd)
let good = v(xdut.good)
let vreg = v(xdut.vreg)
let sense = v(xdut.xrail.sense)
wrdata railstart_powerup.txt vsup en good vreg sense

alterparam vstart = 1
alterparam tramp = 10u
alterparam enstart = 1
alterparam enshare = 1
alterparam ton = 0.1u
alterparam tfull = 0.11u
alterparam held = 1.2
reset
tran 5n 4.1u
let vsup = v(vdd)
let release = v(release)
let good = v(xdut.good)
let vreg = v(xdut.vreg)
let sense = v(xdut.xrail.sense)
wrdata railstart_zero.txt vsup en release good vreg sense
.endc
.end
