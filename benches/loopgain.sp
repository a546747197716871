wadosc ring stage gain at the dc equilibrium

.include ../cells/wadosc.spice

* the closed ring rests at its symmetric point, where a small current into p1
* moves every node, so the slope from p2 to p3 is the loaded gain of stage 3. The
* sweep starts from that point and injects one way only, because with the high
* gain at ss_cold a first point at -100 nA left the operating point unsolved and
* the transient that stands in for it ends off the balanced point.
.param vdd=1.2
vdd vdd 0 {vdd}
ven en_b 0 0
vkick kick 0 0
iinj 0 p1 0
xrail vdd 0 en_b vreg vreg good wadosc_rail
xcore vreg 0 en_b kick p1 p2 p3 q1 q2 q3 wadosc_core
* en_d low holds the divider in reset, because at the rest point q1 equals q2 and a
* free divider behind the balanced pair has no single operating point
xbuf vdd 0 en_b 0 kick q1 q2 q3 clk wadosc_buffer
cload clk 0 20f

.include rail_running.inc

.control
set num_threads=1
dc iinj 0 100n 10n
let stage_gain = -(v(p3)[10] - v(p3)[0])/(v(p2)[10] - v(p2)[0])
let spread = abs(v(p1)[0] - v(p2)[0]) + abs(v(p2)[0] - v(p3)[0])
if spread < 1m
  print stage_gain
else
  echo "the ring is off its balanced point with no injection, so the sweep holds no gain"
end
.endc
.end
