# Runt on clk after a short disable

In the `toggle` bench at tt, the case with en low for 0.3 us gave a clk pulse of 0.9 ns at the re-enable, and the project row `shortest_high` read 0.09%.

The divider was held in reset by en_b or the kick. On re-enable en_b falls a few ns before en_d rises and the kick node follows, so for that gap neither input held the reset. After a short disable rail_d had not yet lost the divider's old state, and the released flip-flop toggled until the kick arrived and cleared it again.

The reset now takes en_d in place of en_b, so it holds from the disable until en_d is high and the kick is over. The same case then gave a shortest high pulse of 49.8% of the period and a first edge 0.70 us after the re-enable (`signoff sim signoff/wadosc.toml toggle --corner tt --samples 0`).
