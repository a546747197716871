wadosc enable low across a clk fall and back 3 or 4 ns after it

.include ../cells/wadosc.spice

* en edges are placed from clk edges of an undisturbed run in the same deck, and every
* case reruns from t = 0, so its clk edges match that run up to its own en edge
.param vdd=1.2 tfall=1 trise=2
.csparam vhalf={vdd/2}

* start-up allowances
* the undisturbed run goes on for settle clk periods after its first rise, and a run
* that has not seen the clk edges it waits for gives up after limit
.csparam settle=1 limit=20u

vdd vdd 0 {vdd}
ven enp 0 pwl(0 0 0.2u 0 0.21u {vdd} {tfall} {vdd} {tfall+10n} 0 {trise} 0 {trise+10n} {vdd})
ren enp en 1k
cload clk 0 20f
xdut vdd 0 en clk wadosc

.include disabled_start.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vdd en clk xdut.en_b xdut.q1 xdut.q2 xdut.kick

* undisturbed run, paused at each clk edge up to the fall after the last settling rise
* a run that has reached its stop time must not be resumed, because resume would
* start it again from t = 0
stop when v(clk) > $&vhalf
tran 5n $&limit
let edges = 2*settle + 1
while edges > 0
  if time[length(time)-1] < limit
    delete all
    stop when v(clk) < $&vhalf
    resume
  end
  let edges = edges - 1
  if edges > 0
    if time[length(time)-1] < limit
      delete all
      stop when v(clk) > $&vhalf
      resume
    end
    let edges = edges - 1
  end
end
delete all
let rises = settle + 1
meas tran edge_fall when v(clk)=$&vhalf fall=$&rises
set disable = "$&edge_fall"

* en low across the clk fall, from 20 ns before it to 3 or 4 ns after it, so en_b is
* high for a few ns or not at all; a gap that en_b may not follow is paired with one
* that it does, so the kick reset is tested in every run of this bench
* en midpoints sit 5 ns after the start of each 10 ns source edge
echo -n > toggle_plan.txt
foreach gap 3 4
  let t = $disable - 25e-9
  set fall = "$&t"
  let t = $disable + ($gap - 5)*1e-9
  set rise = "$&t"
  alterparam tfall = $fall
  alterparam trise = $rise
  let t = $disable + $gap*1e-9
  set enable = "$&t"
  let t = $disable + limit
  set until = "$&t"
  reset

  * runs on to the fall of the first clk pulse after the re-enable
  stop when time > $enable
  tran 5n $until
  if time[length(time)-1] < $until
    delete all
    stop when v(clk) > $&vhalf
    resume
  end
  if time[length(time)-1] < $until
    delete all
    stop when v(clk) < $&vhalf
    resume
  end
  delete all

  let vsup = v(vdd)
  let en_b = v(xdut.en_b)
  let q1 = v(xdut.q1)
  let q2 = v(xdut.q2)
  let kick = v(xdut.kick)
  wrdata toggle_blip{$gap}.txt vsup en en_b clk q1 q2 kick
  echo "blip$gap $disable $enable" >> toggle_plan.txt
end
.endc
.end
