# C_int after the edge comparator's new load

With the edge comparator's low-threshold load (for VREF down to 0.2 V) the column's extracted
threshold fell from 60.49 / 60.59 mV to 58.59 / 58.63 mV at tt, and to 58.43 / 58.40 mV at ss_cold,
close to the 57 mV bound. At VREF 0.6 V it read 87.66 mV at ss_cold against a bound of 85.5 mV.

Cause: the input pair now works in saturation at the decision (0.52 V of V_SD at tt where it had
0.24 V), so its gate adds less capacitance to vint. The integrating capacitance fell by about 3 %
and the gain rose with it. The ratio with C_r carries the change into the column.

Fix: the C_int plate is 26.55 um square in place of 26.2 um, about 37 fF more, with its right and
bottom edges kept, so the unit's floorplan and area are unchanged. C_r keeps its 25.9 um plates.
