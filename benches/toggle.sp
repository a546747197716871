wadosc enable toggled against clk edges

.include ../cells/wadosc.spice

* en edges are placed from clk edges of an undisturbed run in the same deck; every
* case reruns from t = 0, so its clk edges match that run up to its own en edge
.param vdd=1.2 tfall=1 trise=2
vdd vdd 0 {vdd}
ven enp 0 pwl(0 0 1u 0 1.01u {vdd} {tfall} {vdd} {tfall+10n} 0 {trise} 0 {trise+10n} {vdd})
ren enp en 1k
cload clk 0 20f
xdut vdd 0 en clk wadosc

.include disabled_start.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vdd en clk xdut.en_b xdut.q1 xdut.q2 xdut.kick

* undisturbed run
tran 2n 13u
let half = v(vdd)[0]/2
set vhalf = "$&half"
meas tran edge_rise when v(clk)=$vhalf rise=1 from=8u
set rise = "$&edge_rise"
meas tran edge_fall when v(clk)=$vhalf fall=1 from=$rise

* en midpoints sit 5 ns after the start of each 10 ns source edge
let t = edge_fall - 25e-9
set short_fall = "$&t"
let t = edge_fall - 25e-9 + 0.3e-6
set short_rise = "$&t"
let t = edge_fall - 20e-9 + 0.3e-6
set short_enable = "$&t"
let t = edge_fall - 20e-9 + 12e-6
set short_stop = "$&t"
let t = edge_fall + 4e-6
set blip_stop = "$&t"
let t = edge_rise + 15e-9
set late_fall = "$&t"
let t = edge_rise - 5e-9
set before0_fall = "$&t"
let t = edge_rise - 10e-9
set before5_fall = "$&t"
let t = edge_rise - 15e-9
set before10_fall = "$&t"
let t = edge_fall + 2e-6
set other_stop = "$&t"
set disable = "$&edge_fall"

* short disable, with a clk fall 20 ns after en falls
alterparam tfall = $short_fall
alterparam trise = $short_rise
reset
tran 2n $short_stop
let vsup = v(vdd)
let en_b = v(xdut.en_b)
let q1 = v(xdut.q1)
let q2 = v(xdut.q2)
wrdata toggle_short.txt vsup en en_b clk q1 q2
echo "short $disable $short_enable" > toggle_plan.txt

* en low across a clk fall and back 2 to 5 ns after it, so en_b is high for a few ns
* or, for the shortest, not at all
foreach gap 2 3 4 5
  let t = $disable + ($gap - 5)*1e-9
  set blip_rise = "$&t"
  let t = $disable + $gap*1e-9
  set blip_enable = "$&t"
  alterparam tfall = $short_fall
  alterparam trise = $blip_rise
  reset
  tran 2n $blip_stop
  let vsup = v(vdd)
  let en_b = v(xdut.en_b)
  let q1 = v(xdut.q1)
  let q2 = v(xdut.q2)
  let kick = v(xdut.kick)
  wrdata toggle_blip{$gap}.txt vsup en en_b clk q1 q2 kick
  echo "blip$gap $disable $blip_enable" >> toggle_plan.txt
end

* en falling 20 ns after a clk rise
alterparam tfall = $late_fall
alterparam trise = 1
reset
tran 2n $other_stop
let vsup = v(vdd)
let en_b = v(xdut.en_b)
let q1 = v(xdut.q1)
let q2 = v(xdut.q2)
wrdata toggle_late.txt vsup en en_b clk q1 q2
echo "late $disable end" >> toggle_plan.txt

* en falling 0, 5 and 10 ns before a clk rise
foreach lead 0 5 10
  if $lead eq 0
    alterparam tfall = $before0_fall
    set name = toggle_before0.txt
  end
  if $lead eq 5
    alterparam tfall = $before5_fall
    set name = toggle_before5.txt
  end
  if $lead eq 10
    alterparam tfall = $before10_fall
    set name = toggle_before10.txt
  end
  reset
  tran 2n $other_stop
  let vsup = v(vdd)
  let en_b = v(xdut.en_b)
  let q1 = v(xdut.q1)
  let q2 = v(xdut.q2)
  wrdata $name vsup en en_b clk q1 q2
  echo "before$lead $disable end" >> toggle_plan.txt
end
.endc
.end
