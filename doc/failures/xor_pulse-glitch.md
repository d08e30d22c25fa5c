# xor_pulse: X glitch when both pulses fall together

With balanced input inverters (PMOS 1 um, NMOS 0.5 um), X rose to 1.23 V for a few hundred picoseconds at tt when A and B fell in the same edge, as they do for equal pixels. The steering switch closed for that time and the source node shared about 2.5 fC with C_int, which moved the zero-width pedestal from -0.79 mV to +0.89 mV. The int_gain bench missed it at first, because a 2 ns step jumps over a glitch that sits inside a 1 ns input edge. It was found with the step held to 50 ps.

The X pull-up contains the stacks (AN, B) and (A, BN). While A and B fall, their PMOS devices turn on before the inverters have driven AN and BN high, so both stacks conduct for a moment.

We skewed the input inverters to a trip point near 1.2 V (PMOS 5 um, NMOS 0.42 um), so AN and BN rise as soon as A and B start to fall. The X glitch is now 0.49 V at tt, 0.53 V at ss_cold and 0.38 V at ff_hot, and the pedestal is back to -0.79 mV. On simultaneous edges the glitch now appears on XB instead, which only opens the dump switch for a moment and puts no charge on VINT. The int_gain bench keeps a 50 ps step limit.
