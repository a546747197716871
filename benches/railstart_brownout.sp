wadosc supply sag to 0.6 V and back with en tied high

.include ../cells/wadosc.spice

* en rises at 0.1 us and then follows vdd through 1 kOhm from a source of the same
* shape, so the first kick fires at a valid supply. vdd falls to 0.6 V in 1 us at
* tsag, stays 5 us and returns to its value over 10 us. The run ends 8 us after
* that, which leaves at least five clk rises at ss_cold.
.param vdd=1.2 vlow=0.6 tsag=6u
vdd vdd 0 pwl(0 {vdd} {tsag} {vdd} {tsag+1u} {vlow} {tsag+6u} {vlow} {tsag+16u} {vdd})
ven enp 0 pwl(0 0 0.1u 0 0.11u {vdd} {tsag} {vdd} {tsag+1u} {vlow} {tsag+6u} {vlow} {tsag+16u} {vdd})
ren enp en 1k
cload clk 0 20f
xdut vdd 0 en clk wadosc

.include disabled_start.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vdd clk xdut.kick
tran 5n 30u
let vsup = v(vdd)
let kick = v(xdut.kick)
wrdata railstart_brownout.txt vsup clk kick
.endc
.end
