* the macro starts disabled, and this state, which has one solution, is given as the
* start of the operating point because ngspice fails to find it from zero at ss_cold
* with some mismatch samples
.nodeset v(xdut.xcore.rail)=0 v(xdut.xbuf.rail_a)=0 v(xdut.xbuf.rail_d)=0 v(xdut.xbuf.rail_o)=0
.nodeset v(xdut.en_b)={vdd} v(xdut.en_d)=0 v(xdut.kick)=0
.nodeset v(xdut.xenable.run_n)={vdd} v(xdut.xenable.run)=0 v(xdut.xenable.m_n)={vdd} v(xdut.xenable.m)=0
.nodeset v(xdut.xenable.hold_m)=0 v(xdut.xenable.hold_r)=0 v(xdut.xenable.clear)={vdd}
.nodeset v(xdut.xenable.go)=0 v(xdut.xenable.go_n)={vdd} v(xdut.xenable.timer)=0
.nodeset v(xdut.xenable.expired_n)={vdd} v(xdut.xenable.expired)=0
.nodeset v(xdut.xenable.delay1)=0 v(xdut.xenable.delay2)={vdd}
.nodeset v(xdut.vreg)=0 v(xdut.good)=0
.nodeset v(xdut.xrail.on)=0 v(xdut.xrail.lag)={vdd} v(xdut.xrail.run)=0 v(xdut.xrail.off)={vdd}
.nodeset v(xdut.xrail.supply)=0 v(xdut.xrail.nbias)=0 v(xdut.xrail.pbias)=0 v(xdut.xrail.start)=0
.nodeset v(xdut.xrail.gate)={vdd} v(xdut.xrail.mirror)={vdd} v(xdut.xrail.level)=0 v(xdut.xrail.level_b)={vdd} v(xdut.xrail.detect)={vdd}
