# Crowd bench: interpolated output far beyond the rails

The first column_crowd run at tt (ramp_gen's first cut, three extracted columns) failed its measurement with RAMP_START rising three times. In the record RAMP_START swung to -17 kV at 7.06 us, every probed node followed, and the rows ran on a 1 ns grid only to 9.04 us before one last row at 15 us.

The deck asked for 1 ns output (`option interp`, `tran 1n 15u 7u 10n`) with steps of up to 10 ns. ngspice's interpolated output writes at most one row for each accepted step, so its output time fell behind the simulation, and each later row was extrapolated from two points far away from it. A 1 V pulse into an RC with the same settings gave rows from -133 to +135 V. The simulation itself was sound: with `interp` and an output step equal to the largest step, as in every other deck, the rows are right.

The crowd deck now runs without `interp` and calls `linearize` after the transient, which interpolates the stored steps onto the 1 ns grid. The measurement also rejects a record whose RAMP_START rises more than once, which is how this one was caught.
