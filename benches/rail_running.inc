* the rail's reference has a second operating point with no current, so the
* running one is given as the start
.nodeset v(xrail.nbias)=0.2 v(xrail.cascode)=0.45 v(xrail.pbias)={vdd-0.4} v(xrail.supply)={vdd}
.nodeset v(xrail.ref)=0.8 v(vreg)=0.8 v(xrail.run)={vdd} v(xrail.off)=0
* at ff, 1.32 V, -40 C gmin and source stepping failed without the amplifier's nodes,
* and the transient operating point that ngspice falls back to leaves fb cut off from
* vreg behind the loop break of railloop
.nodeset v(xrail.gate)={vdd-0.35} v(xrail.mirror)={vdd-0.3} v(xrail.tail)=0.45 v(xrail.stack1)=0.47 v(xrail.stack2)=0.22
