wadosc supply current while disabled

.include ../cells/wadosc.spice

.param vdd=1.2
vdd vdd 0 {vdd}
ven enp 0 0
ren enp en 1k
cload clk 0 20f
xdut vdd 0 en clk wadosc

.include disabled_start.inc

.control
set num_threads=1
save vdd#branch
tran 10n 20u
meas tran idd_avg avg i(vdd) from=10u to=20u
let idd_off_na = -idd_avg*1e9
print idd_off_na
.endc
.end
