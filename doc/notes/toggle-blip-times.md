# Blip times lost after a later transient

The first run of the toggle bench with the blip cases from 2 to 5 ns (`signoff sim signoff/wadosc.toml toggle --corner tt`) gave no figure: ngspice stopped at `alterparam trise=` with an empty value. The loop computed each blip's en edges from the vector edge_fall, which the first transient's measure made. By then the short case had run its own transient, so edge_fall belonged to a plot that was no longer current and the expression was refused.

The loop now works from the string variable disable, set from edge_fall before any later transient, and the same run then gave every figure.
