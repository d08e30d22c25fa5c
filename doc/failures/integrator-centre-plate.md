# C_int plate for a 60 mV threshold

The unit's extracted threshold at tt was 64.5 mV with the bench ramp, because the integrating
capacitance at vint is more than the 1.5 pF plate and the integrator's pedestal is negative. The plate
was cut from 27.2 to 26 um square on a hand estimate that treated the pedestal as a fixed charge.

With 26 um the model bench at tt (extracted unit) found 58.93 and 58.94 mV. The pedestal had grown
from -12 to -16.3 mV on the smaller plate, so the estimate overshot by about 1 mV.

Fix: the plate is 26.2 um square. The model bench at tt then found 59.96 mV (A above B) and 59.97 mV
(B above A), gain 0.342 V/us and pedestal -15.4 mV. The column's C_r plates follow the same size.
