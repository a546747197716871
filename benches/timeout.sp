wadosc disable time-out with clk stuck high

.include ../cells/wadosc.spice

* clk is held high from outside, so only the time-out can end the enable. The buffer
* still loads en_b, en_d and kick, and drives a clk node of its own.
.param vdd=1.2
vdd vdd 0 {vdd}
ven enp 0 pwl(0 0 1u 0 1.01u {vdd} 3u {vdd} 3.01u 0)
ren enp en 1k
vclk clkp 0 {vdd}
rclk clkp clk 1k
xenable vdd 0 en clk good en_b en_d wadosc_enable
xkick 0 en_b en_d kick wadosc_kick
xrail vdd 0 en_b vreg vreg good wadosc_rail
xcore vreg 0 en_b kick p1 p2 p3 q1 q2 q3 wadosc_core
xbuf vdd 0 en_b en_d kick q1 q2 q3 clkout wadosc_buffer
cload clkout 0 20f

* disabled state with clk high, as the start of the operating point
.nodeset v(xcore.rail)=0 v(xbuf.rail_a)=0 v(xbuf.rail_d)=0 v(xbuf.rail_o)=0
.nodeset v(en_b)={vdd} v(en_d)=0 v(kick)=0
.nodeset v(xenable.run_n)={vdd} v(xenable.run)=0 v(xenable.m_n)={vdd} v(xenable.m)=0
.nodeset v(xenable.hold_m)=0 v(xenable.hold_r)=0 v(xenable.clear)=0
.nodeset v(xenable.go)=0 v(xenable.go_n)={vdd} v(xenable.timer)=0
.nodeset v(xenable.expired_n)={vdd} v(xenable.expired)=0
.nodeset v(xenable.delay1)=0 v(xenable.delay2)={vdd}
.nodeset v(vreg)=0 v(good)=0
.nodeset v(xrail.on)=0 v(xrail.lag)={vdd} v(xrail.run)=0 v(xrail.off)={vdd}
.nodeset v(xrail.supply)=0 v(xrail.nbias)=0 v(xrail.pbias)=0 v(xrail.start)=0
.nodeset v(xrail.gate)={vdd} v(xrail.mirror)={vdd} v(xrail.level)=0 v(xrail.level_b)={vdd} v(xrail.detect)={vdd}

.control
set num_threads=1
save vdd en en_b
tran 5n 14u
let half = v(vdd)[0]/2
set vhalf = "$&half"
meas tran en_fall when v(en)=$vhalf fall=1
meas tran disable when v(en_b)=$vhalf rise=1 from=2u
let timeout_us = (disable - en_fall)*1e6
print timeout_us
.endc
.end
