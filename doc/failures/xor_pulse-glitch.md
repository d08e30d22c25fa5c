# X glitch when both comparator pulses fall together

## What was seen

With equal pixels, A and B fall in the same nanosecond. The first xor_pulse, built with balanced input inverters (PMOS 1 um, NMOS 0.5 um), pulled X up to 1.23 V for a few hundred picoseconds during that edge at tt. The steering switch to VINT closed for that time, so the source node shared its charge with C_int. We saw the zero-width pedestal move from -0.79 mV to +0.89 mV, a charge of about 2.5 fC.

The int_gain bench first ran with a 2 ns step and did not show it. The glitch falls inside the 1 ns input edge, and the simulator stepped over it. It showed up once the step was held to 50 ps.

## Cause

The X pull-up contains the stacks (AN, B) and (A, BN). While A and B fall, their PMOS devices turn on before the input inverters have driven AN and BN high, so both stacks conduct for the length of the inverter delay plus part of the input edge.

## Fix

The input inverters are skewed to a trip point near 1.2 V (PMOS 5 um, NMOS 0.42 um), so AN and BN rise as soon as A and B start to fall. The X glitch drops to 0.49 V at tt, 0.53 V at ss_cold and 0.38 V at ff_hot. This is below the threshold of the switch, and the pedestal returns to -0.79 mV. On simultaneous edges the glitch now shows up on XB, which can only open the dump switch for a moment, so no charge reaches VINT. The int_gain bench keeps its 50 ps step limit.
