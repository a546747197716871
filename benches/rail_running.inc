* the rail's reference has a second operating point with no current, so the
* running one is given as the start
.nodeset v(xrail.nbias)=0.2 v(xrail.cascode)=0.45 v(xrail.pbias)={vdd-0.4} v(xrail.supply)={vdd}
.nodeset v(xrail.ref)=0.8 v(vreg)=0.8 v(xrail.run)={vdd} v(xrail.off)=0
