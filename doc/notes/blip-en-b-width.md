# Kick reset released before en_d had fallen

In the blip3 case of `toggle_blip_3_4` at tt, en_b made a pulse of 2.5 ns and the kick node went to -176 mV (figure `blip_kick_dip_mv`, `signoff sim signoff/wadosc.toml toggle_blip_3_4 --corner tt` on the netlist of commit dd38549), and to -195 mV with the kick hold of commit 436f631. In a rerun of the latter with more nodes saved, en_d began to fall 0.5 ns after en_b rose and was still at 0.18 V when en_b fell again, so the rest of its fall reached the kick node with the reset off.

The pull-down of en_b is now in series with two devices in parallel. One is gated by delay1 and holds en_b low while the macro runs. The other is gated by en_d_low, an inverter of en_d with a slow PMOS, which rises only once en_d is near vss. An en_b pulse therefore lasts until en_d has fallen (at least 3.2 ns in the blip cases at tt), and en_b still falls at once on an enable, because en_d is already low then.

The lowest kick level in the blip cases went from -176 to -128 mV at tt, from -124 to -89 mV at ss_cold and from -207 to -174 mV at ff_hot (`toggle_blip_3_4` at each corner, before at dd38549 and after at dd7ce88). What is left comes from en_d's fall against the reset's own resistance, as in every disable. Every row of the toggle benches stayed met, and the disabled current at ff_hot went from 32.6 to 37.0 nA, 4.1 nA of it from this change (the wider en_b pull-down and the en_d_low inverter).
