wadosc buffer tail headroom at the crossings of q1 and q2

.include ../cells/wadosc.spice

.param vdd=1.2 vbias=0.3
vdd vdd 0 {vdd}
ven enp 0 pwl(0 0 1u 0 1.01u {vdd})
ren enp en 1k
cload clk 0 20f
xdut vdd 0 en clk wadosc

.include disabled_start.inc

* copy of the buffer's tail device, swept at the gate voltage of the running tail
vgate gate 0 {vbias}
vdrain drain 0 0
xmcopy drain gate 0 0 sg13_lv_nmos w=2u l=32u ad=0.68p as=0.68p pd=4.68u ps=4.68u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vdd clk xdut.q1 xdut.q2 xdut.xbuf.tail xdut.xbuf.bias drain vdrain#branch
tran 5n 12u
let vsup = v(vdd)
let q1 = v(xdut.q1)
let q2 = v(xdut.q2)
let tail = v(xdut.xbuf.tail)
wrdata tail.txt vsup q1 q2 tail
meas tran bias_avg avg v(xdut.xbuf.bias) from=8u to=12u
set bias = "$&bias_avg"
alter vgate dc = $bias
let top = v(vdd)[0]
set top = "$&top"
dc vdrain 0 $top 2m
let vd = v(drain)
let id = -i(vdrain)
wrdata knee.txt vd id
.endc
.end
