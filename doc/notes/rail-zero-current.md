# Rail reference held at zero current

With en high and the reference's nodes set to zero current by .ic without uic (nbias, cascode, inner, sense and start at 0 V, pbias at vdd), the rail before this change stayed dead for the whole 4 us run at tt and ss_cold, and good was high with vreg at 0.05 V. At ff_hot leakage started the reference after about 1 us. These were direct runs of the whole macro with the extracted core.

The start-up device fired only on a rise of run. The level detector's pull-downs and the charging comparator are both copies of the reference current, so with no current level floated high, charging floated low, and good rose.

The start-up now feeds start from a long pmos (xm70) whenever the rail is enabled, and xm20 takes that current over once the reference carries about a sixteenth of it. While start is high, the stack timer is held at zero, cutoff stays low, and filling and filled are forced to their charging states, so good stays low until the reference runs.

ngspice holds .ic nodes during the operating point and lets them go in the transient (Ngspice User's Manual, section .IC: Set Initial Conditions). With the new start-up, gmin and source stepping failed on that operating point and the transient operating point that follows does not honour .ic, so the run began from the running state. railstart therefore holds nbias and cascode at vss and pbias at supply through switches of 1 kOhm and lets them go at 0.1 us, and its script fails the run if sense is above half its final value at the release. At ff_hot the held reference still carries about 20% of its current through the leakage of xm15.
