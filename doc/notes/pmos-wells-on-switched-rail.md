# Transients aborted by PMOS wells on a switched rail

The first top-level `osc` runs stopped with "timestep too small" at a buffer edge, a few microseconds after enable, at tt. The buffer alone, fed with ideal sine waves on q1 to q3, failed the same way within 2 us.

Runs of the divide-by-two alone, on a rail fed through a PMOS header, failed at 8.5 us with the PMOS wells on the switched rail and ran through 30 us with the wells on vdd. A well on the switched rail adds its junction to a node of a few femtofarads that moves with every edge of the logic.

Every PMOS well in the buffer now sits on vdd. This removed the early failures, and the rest was cured only by a tighter charge tolerance (see `charge-tolerance.md`).
