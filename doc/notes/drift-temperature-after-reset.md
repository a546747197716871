# Drift runs at the corner's temperature

The first `drift` run at tt printed the same frequency, 0.9956 MHz, at -40, 27 and 105 C (`signoff sim signoff/wadosc.toml drift --corner tt`). Each run set `option temp` and then called `reset` before its transient, and `reset` returns the circuit to the temperature of the deck's `.temp` line, which signoff writes from the corner. A small deck with one rhigh showed the same: the option took effect before `op` alone, and was undone by a following `reset`.

The deck now calls `reset` first and sets the temperature after it. The next run read 0.9195, 0.9959 and 1.1096 MHz.
