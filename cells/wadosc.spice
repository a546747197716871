.include wadosc_core.spice
.include wadosc_buffer.spice
.include wadosc_kick.spice
.include wadosc_enable.spice
.include wadosc_rail.spice

.subckt wadosc vdd vss en clk

* enable and kick
xenable vdd vss en clk good en_b en_d wadosc_enable
xkick vss en_b en_d kick wadosc_kick

* ring rail, fb joined to vreg here
xrail vdd vss en_b vreg vreg good wadosc_rail

* ring and buffer
xcore vreg vss en_b kick p1 p2 p3 q1 q2 q3 wadosc_core
xbuf vdd vss en_b en_d kick q1 q2 q3 clk wadosc_buffer

* routing estimates
xw1 en_b vss cparasitic c=10f                       ; runs to every header
xw2 en_d vss cparasitic c=2f
xw3 kick vss cparasitic c=3f
xw4 q1 vss cparasitic c=3f
xw5 q2 vss cparasitic c=3f
xw6 q3 vss cparasitic c=3f
xw7 clk vss cparasitic c=4f
xw8 vreg vss cparasitic c=5f                        ; runs to the core's supply
xw9 good vss cparasitic c=2f
xw10 en vss cparasitic c=2f

.ends
