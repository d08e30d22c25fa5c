# Sequencer: reset held from power-up waited for the first clock

With rst_n low from time 0, the sequencer's flops saw no negative edge, so every output stayed unknown until the first rising clock edge applied the reset branch. Under co-simulation the bridge turned those unknowns into vdd/2, and FLAG sat high for the first 0.5 us at fs_hot.

The reset levels are now also forced past the flops while rst_n is low (PIX_RST, SHUTTER, INT_RST and FLAG_LATCH high, RAMP_START low), so they are known from time 0 and FLAG is written 0 before the clock starts. The power bench prints FLAG at 0.2 us (flag_at_start_share), now under 1e-7 of the supply at every corner, and the logic bench holds rst_n at 0 from time 0 and fails on any unknown output at 1 ns and 100 ns.
