wadosc frequency at -40, 27 and 105 C

.include ../cells/wadosc.spice

* each run starts disabled, is enabled at 0.2 us and stops at a clk rise, and the last
* three clk periods give the frequency at that temperature
.param vdd=1.2
.csparam vhalf={vdd/2}

* clk rises in each run, of which the last four are measured, and the time after which
* a run that has not seen them all gives up
.csparam rises=5 limit=20u

vdd vdd 0 {vdd}
ven enp 0 pwl(0 0 0.2u 0 0.21u {vdd})
ren enp en 1k
cload clk 0 20f
xdut vdd 0 en clk wadosc

.include disabled_start.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vdd en clk

* reset returns the temperature to the corner's, so each option comes after it, and a
* run that has reached its stop time must not be resumed, because resume would start it
* again from t = 0
foreach celsius -40 27 105
  reset
  option temp=$celsius
  delete all
  stop when v(clk) > $&vhalf
  tran 5n $&limit
  let left = rises - 1
  while left > 0
    if time[length(time)-1] < limit
      delete all
      stop when v(clk) < $&vhalf
      resume
    end
    if time[length(time)-1] < limit
      delete all
      stop when v(clk) > $&vhalf
      resume
    end
    let left = left - 1
  end
  delete all
  let vsup = v(vdd)
  let celsius = 0 * vsup + $celsius
  if $celsius lt 0
    wrdata drift_cold.txt vsup celsius en clk
  end
  if $celsius eq 27
    wrdata drift_room.txt vsup celsius en clk
  end
  if $celsius gt 30
    wrdata drift_hot.txt vsup celsius en clk
  end
end
.endc
.end
