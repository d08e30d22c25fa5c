# Flag latch lost its state at ss_cold in simulation

The power bench at ss_cold printed FLAG high before the first strobe. FLAG rose at 14.05 us, when the integrator passed VREF and DEC switched, although FLAG_LATCH was low and the latch should have held the 0 written in reset. The same latch alone, with D switched fast or slowly at ss_cold, held its state, and the unit at tt did too.

With a 0.5 ns step limit the latch held at ss_cold, so this was an integration error, not the circuit. The default trapezoidal rule with a 10 ns step limit let the storage node of dlxtp_1 flip while its input stage switched.

Every simulation of the configuration now runs with `method=gear reltol=1e-4` (about 40% more CPU time), and FLAG before the first strobe is 2 nV at ss_cold. The project row flag_reset holds FLAG low before the first strobe at every corner, so the power bench now runs at all three.
