# ramp_gen: ramp INL with 36 pF of line capacitance

Replacing the line's 29 pF of PMOS gate with 36 pF of MIM raised the ramp INL of the generator alone from 0.11 % to 0.22 % at fs_hot (ramp_gen_ramp, schematic). The buffer's lag behind vcr settled slowly after ramp start, standing 1 mV above its final value at 0.2 V: the larger load moved the output pole below the nulling resistor's zero, and the mismatched pole-zero pair settles with a time constant of a few hundred nanoseconds.

The nulling resistor went from 170 to 260 um, which moves the zero down with the pole. The INL is now 0.016 to 0.079 % over the four corners, and ramp_loop keeps at least 71.9 degrees of phase margin and 32.5 dB of gain margin.
