wadosc frequency pushing over the supply range

.include ../cells/wadosc.spice

.param vdd=1.2 scale=1
vdd vdd 0 {vdd*scale}
ven enp 0 pwl(0 0 1u 0 1.01u {vdd*scale})
ren enp en 1k
cload clk 0 20f
xdut vdd 0 en clk wadosc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vdd en clk
foreach step low mid high
  if $step eq low
    alterparam scale = 0.9
  end
  if $step eq mid
    alterparam scale = 1
  end
  if $step eq high
    alterparam scale = 1.1
  end
  reset
  tran 2n 16u
  let vsup = v(vdd)
  wrdata push_$step.txt vsup en clk
end
.endc
.end
