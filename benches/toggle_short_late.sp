wadosc enable low for 0.3 us across a clk fall, or falling late in a clk high phase

.include ../cells/wadosc.spice

* en edges are placed from clk edges of an undisturbed run in the same deck, and every
* case reruns from t = 0, so its clk edges match that run up to its own en edge
.param vdd=1.2 tfall=1 trise=2
.csparam vhalf={vdd/2}

* start-up allowances
* the undisturbed run goes on for settle clk periods after its first rise, and a run
* that has not seen the clk edges it waits for gives up after limit
.csparam settle=1 limit=20u

* time that en_b is watched after the disable of the late case
.csparam hold=0.5u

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
save vdd en clk xdut.en_b xdut.q1 xdut.q2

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
meas tran edge_rise when v(clk)=$&vhalf rise=$&rises
meas tran edge_fall when v(clk)=$&vhalf fall=$&rises
set disable = "$&edge_fall"
let t = edge_rise + 15e-9
set late_fall = "$&t"
let t = edge_fall + hold
set late_until = "$&t"

* en midpoints sit 5 ns after the start of each 10 ns source edge, so en falls
* 20 ns before the clk fall and rises 0.3 us later
let t = edge_fall - 25e-9
set fall = "$&t"
let t = edge_fall - 25e-9 + 0.3e-6
set rise = "$&t"
let t = edge_fall - 20e-9 + 0.3e-6
set enable = "$&t"
let t = edge_fall - 20e-9 + 0.3e-6 + limit
set until = "$&t"
alterparam tfall = $fall
alterparam trise = $rise
reset

* short disable, run on to the fall of the first clk pulse after the re-enable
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
wrdata toggle_short.txt vsup en en_b clk q1 q2
echo "short $disable $enable" > toggle_plan.txt

* en falling 20 ns after the clk rise, and staying low
alterparam tfall = $late_fall
alterparam trise = 1
reset
tran 5n $late_until

let vsup = v(vdd)
let en_b = v(xdut.en_b)
let q1 = v(xdut.q1)
let q2 = v(xdut.q2)
wrdata toggle_late.txt vsup en en_b clk q1 q2
echo "late $disable end" >> toggle_plan.txt
.endc
.end
