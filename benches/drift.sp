wadosc frequency at -40, 27 and 105 C

.include ../cells/wadosc.spice

* each run starts disabled and is enabled at 0.2 us, and its last three clk
* periods, once the rail has settled, give the frequency at that temperature
.param vdd=1.2
vdd vdd 0 {vdd}
ven enp 0 pwl(0 0 0.2u 0 0.21u {vdd})
ren enp en 1k
cload clk 0 20f
xdut vdd 0 en clk wadosc

.include disabled_start.inc

.control
set num_threads=1
* reset returns the temperature to the corner's, so each option comes after it
set wr_singlescale
set wr_vecnames
save vdd en clk

set celsius = -40
reset
option temp=$celsius
tran 5n 6.5u
let vsup = v(vdd)
let celsius = 0 * vsup + $celsius
wrdata drift_cold.txt vsup celsius en clk

set celsius = 27
reset
option temp=$celsius
tran 5n 6.5u
let vsup = v(vdd)
let celsius = 0 * vsup + $celsius
wrdata drift_room.txt vsup celsius en clk

set celsius = 105
reset
option temp=$celsius
tran 5n 6.5u
let vsup = v(vdd)
let celsius = 0 * vsup + $celsius
wrdata drift_hot.txt vsup celsius en clk
.endc
.end
