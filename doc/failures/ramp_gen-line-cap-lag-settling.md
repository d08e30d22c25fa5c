# ramp_gen: ramp INL with 36 pF of line capacitance

Replacing the line's 29 pF of PMOS gate with 36 pF of MIM raised the ramp INL of the generator alone from 0.084 % to 0.163 % at fs_hot (ramp_gen_ramp, schematic). The buffer's lag behind vcr settled slowly after ramp start and still stood 0.8 mV above its final value at 0.2 V. The larger load had moved the output pole below the nulling resistor's zero, and the mismatched pole-zero pair settles with a time constant of a few hundred nanoseconds.

The nulling resistor went from 170 to 260 um, which moves the zero down with the pole. On the extracted layout the INL of the generator alone is now 0.021 to 0.111 % over the four corners (0.022 to 0.173 % on the previous extraction), and ramp_loop on the extracted column keeps at least 72.3 degrees of phase margin and 32.0 dB of gain margin, both at ss_cold.
