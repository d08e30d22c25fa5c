# Sequencer: cycles skipped under co-simulation

In the first four-conversion mismatch run the second conversion's ramp ran 9 us in place of 12, FLAG_LATCH never rose, and every later conversion was shifted. The sequencer alone in Icarus followed its table for 80 cycles. In ngspice, driven through d_cosim, it skipped cycles at places that moved with the maximum time step, and a later run with a 10 ns step still broke 4 of 40 mismatch samples and one inl corner.

A wrapper that printed every clock change showed the cause. The bench's adc_bridge had a dead band (0.4 to 0.6 of vdd), and whenever a time point fell inside the 1 ns clock edge the bridge put out an unknown state. Verilog counts both 0 to x and x to 1 as rising edges, so the counter advanced twice.

The bridges of CLK and RST_N now switch at vdd/2 with no dead band, and no unknown state reached the sequencer at 2, 5 or 10 ns steps over 82 cycles. The measurement script also holds the sequencer's outputs to its table in every record (RAMP_START high for 12 cycles, FLAG_LATCH one cycle, 11 cycles after ramp start, conversions 20 cycles apart), so a broken sequence fails the bench in place of giving figures.

A d_cosim deck can run only one transient, because Icarus reports that the VVP simulation has already run, so every bench is one transient and sets its pixel levels with the light model rather than a calibration run.
