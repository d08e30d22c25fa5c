# C_int after the edge comparator's new load

With the edge comparator's low-threshold load (for VREF down to 0.2 V) the column's extracted
threshold fell from 60.49 / 60.59 mV to 58.59 / 58.63 mV at tt, and to 58.43 / 58.40 mV at ss_cold,
close to the 57 mV bound. At VREF 0.6 V it read 87.66 mV at ss_cold against a bound of 85.5 mV.

Cause, not separated into its parts: the edge comparator's offset as the model bench reads it in the
unit (V_int less VREF at its trip) moved from +4.27 mV to -7.77 mV at tt, which alone is worth about
1.8 mV of threshold, and the input pair now works in saturation at the decision (0.52 V of V_SD at tt
where it had 0.24 V), so its gate adds less capacitance to vint. The ratio with C_r carries both into
the column.

Fix: the C_int plate is 26.55 um square in place of 26.2 um, about 37 fF more, with its right and
bottom edges kept, so the unit's floorplan and area are unchanged. C_r keeps its 25.9 um plates. The
integrator's gain at tt is then 0.337 V/us (0.342 V/us before the modes), the unit's threshold with
the bench ramp 59.93 / 59.90 mV, and the column's 60.05 / 60.16 mV at tt.
