# Model: XOR stuck high after a short glitch

The first model bench at ss_cold and ff_hot stopped at its first check, with both search units flagging a 20 mV pair. The extracted unit's XOR there gives a pulse 1.5 to 1.8 ns shorter than the trip-time difference, and the model took that as a delayed rise with an undelayed fall, both as non-blocking assignments with their own delays. When the two comparators moved within 1.8 ns of each other (at ramp return, where both rise together), the fall was applied first and the late rise after it, so X stayed high through the next conversion and V_int ran to compliance.

The XOR is now a continuous assignment with rise and fall delays, which Verilog treats as inertial, so a glitch shorter than the delay never reaches the integrator. Both signs of the width error were run through the model bench in Icarus afterwards.
