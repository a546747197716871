wadosc start-up with en tied to a ramping supply

.include ../cells/wadosc.spice

* en follows vdd through 1 kOhm, so the kick comes from a slow ramp of en_d. A first
* edge later than about 3 us after vdd reaches 90% leaves too few periods at ss_cold
* before the end of the run, and the measurement then fails.
.param vdd=1.2
vdd vdd 0 pwl(0 0 10u {vdd})
ren vdd en 1k
cload clk 0 20f
xdut vdd 0 en clk wadosc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vdd en clk xdut.q1 xdut.q2 xdut.kick
tran 5n 20u
let vsup = v(vdd)
let q1 = v(xdut.q1)
let q2 = v(xdut.q2)
let kick = v(xdut.kick)
wrdata powerup.txt vsup en clk q1 q2 kick
.endc
.end
