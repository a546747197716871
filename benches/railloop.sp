wadosc ring rail loop gain and supply rejection with the ring at its dc point

.include ../cells/wadosc.spice

* the ring rests at its symmetric point with the kick off and the divider held, as
* in the loopgain bench. lbreak closes the loop for dc and opens it for ac, and the
* test signal reaches fb through cbreak, so -v(vreg)/v(fb) is the loop gain.
.param vdd=1.2
vdd vdd 0 {vdd}
vsupply vdd rail_vdd 0
vload vreg core_vdd 0
ven en_b 0 0
vkick kick 0 0
xrail rail_vdd 0 en_b fb vreg good wadosc_rail
lbreak vreg fb 1t
vtest drive 0 dc 0 ac 1
cbreak drive fb 1
xcore core_vdd 0 en_b kick p1 p2 p3 q1 q2 q3 wadosc_core
xbuf vdd 0 en_b 0 kick q1 q2 q3 clk wadosc_buffer
cload clk 0 20f

* wire loads of the top level
xw1 vreg 0 cparasitic c=5f
xw2 q1 0 cparasitic c=3f
xw3 q2 0 cparasitic c=3f
xw4 q3 0 cparasitic c=3f

.include rail_running.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vreg_v = v(vreg)
let rail_own_ua = (i(vsupply) - i(vload))*1e6
print vreg_v rail_own_ua

* each sweep starts from the operating point, because a first step of 0.12 V found
* a dc solution with vreg at vdd at tt and -40 C that a transient ramp never visits
let corner = v(vdd)
set corner = "$&corner"
dc vdd $corner 1.32 0.01
let high = vecmax(v(vreg))
let low = vecmin(v(vreg))
set up_high = "$&high"
set up_low = "$&low"
dc vdd $corner 1.08 -0.01
let high = vecmax(v(vreg))
let low = vecmin(v(vreg))
let top = (high + $up_high + abs(high - $up_high))/2
let bottom = (low + $up_low - abs(low - $up_low))/2
let vreg_line_mv = (top - bottom)*1e3
print vreg_line_mv

ac dec 20 10 100g
let gain = -v(vreg)/v(fb)
let gain_re = real(gain)
let gain_im = imag(gain)
set loop = $curplot

* the same sweep driven from vdd, with fb held at its dc level through cbreak, so
* v(vreg) is the supply's path to vreg with the loop open at a gate
alter vtest acmag=0
alter vdd acmag=1
ac dec 20 10 100g
let supply_re = real(v(vreg))
let supply_im = imag(v(vreg))
let gain_re = {$loop}.gain_re
let gain_im = {$loop}.gain_im
wrdata railloop.txt gain_re gain_im supply_re supply_im
.endc
.end
