# Top plate strap after the capacitor change

When the node capacitor went from 15.8 to 15.3 um, DRC of the drawn core reported MIM.e and TM1.b at every capacitor, and LVS found the top plates of all five capacitors on nets of their own. The TopMetal1 strap from each top plate to the drain spine started at a fixed 17.4 um from the column origin, which overlapped the plate of the 15.8 um capacitor but left a gap of 0.44 um to the plate of the smaller one.

The strap now starts 0.4 um inside the plate's edge, wherever the edge lies, and the Metal5 strap of the dummy capacitors starts at the edge of the bottom plate. DRC and LVS then passed (`signoff run signoff/wadosc_core.toml --only drc,lvs,pex`).
