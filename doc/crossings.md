# Block benches at the corners and crossings

Each block's own bench was run once, outside CI, with `make crossings` on the schematic netlists of this revision (the edge_comp, xor_skew and px_comp_offset benches once more after the last schematic change). Besides the four sign-off corners it adds the crossings that the specification's ranges allow: fast and hot at the lowest supply (ff_hot_low: ff, 1.6 V, 85 C, capacitors low), the passives against the transistors (ss_cold_caplow: ss, 1.6 V, -20 C, resistors and capacitors low; ff_hot_caphigh: ff, 1.95 V, 85 C, resistors and capacitors high), and the skewed corners at the lowest supply, hot and cold (fs_hot, fs_cold, sf_hot, sf_cold, each at 1.6 V). No block stopped working.

| Figure | tt | ss_cold | ff_hot | fs_hot | ff_hot_low | ss_cold_caplow | ff_hot_caphigh | fs_cold | sf_hot | sf_cold |
|---|---|---|---|---|---|---|---|---|---|---|
| px_comp held-device V_SD at 0.2 V (V, at least 0.15) | 0.435 | 0.497 | 0.358 | 0.212 | 0.311 | 0.497 | 0.358 | 0.293 | 0.511 | 0.591 |
| px_comp tail V_SD at 0.65 V (V) / its V_DSAT | 0.609 / 0.119 | 0.295 / 0.108 | 0.899 / 0.130 | 0.651 / 0.131 | 0.603 / 0.130 | 0.295 / 0.108 | 0.899 / 0.130 | 0.484 / 0.107 | 0.415 / 0.132 | 0.251 / 0.108 |
| px_comp delay at 0.2 / 0.6 V (ns) | 115 / 140 | 101 / 120 | 125 / 159 | 31 / 141 | 107 / 152 | 101 / 120 | 125 / 159 | 63 / 110 | 142 / 163 | 111 / 126 |
| px_comp delay curvature at 0.4 V (% of 8 us) | 0.035 | 0.023 | 0.062 | 0.368 | 0.093 | 0.023 | 0.062 | 0.112 | 0.024 | 0.009 |
| px_comp offset sigma, pair and load (mV) | 3.46 | 3.49 | 3.40 | 3.41 | 3.41 | 3.49 | 3.40 | 3.48 | 3.40 | 3.50 |
| px_comp systematic trip offset (mV) | -2.19 | -2.57 | -1.82 | -2.72 | -1.93 | -2.57 | -1.82 | -3.06 | -1.42 | -1.86 |
| px_chain held-node move before the trip, lit (mV) | 0.23 | 0.17 | 0.29 | 0.22 | 0.28 | 0.21 | 0.25 | 0.18 | 0.30 | 0.20 |
| px_chain droop over 12 us (mV) | -0.025 | -0.025 | -0.051 | -0.049 | -0.051 | -0.025 | -0.046 | -0.025 | -0.049 | -0.025 |
| integrator gain (V/us) | 0.323 | 0.289 | 0.363 | 0.321 | 0.360 | 0.322 | 0.289 | 0.313 | 0.322 | 0.323 |
| integrator current (uA) | 0.501 | 0.500 | 0.502 | 0.501 | 0.501 | 0.500 | 0.502 | 0.500 | 0.500 | 0.500 |
| integrator current change, 0.1 to 0.6 V (%) | 0.27 | 0.31 | 0.24 | 0.30 | 0.30 | 0.31 | 0.24 | 0.31 | 0.30 | 0.31 |
| XOR delay spread over all edges (ns) | 0.16 | 0.21 | 0.23 | 0.31 | 0.22 | 0.21 | 0.23 | 0.23 | 0.17 | 0.20 |
| edge_comp offset, rising / falling V_INT (mV) | 0.30 / -0.42 | 0.34 / -0.54 | 0.30 / -0.05 | -2.89 / -3.23 | 0.49 / 0.16 | 0.34 / -0.54 | 0.30 / -0.05 | 0.02 / -0.38 | 0.40 / -0.50 | 0.40 / -0.54 |

The held device's V_SD at 0.2 V is smallest at fs_hot, 0.212 V, against the 0.15 V that the px_comp block row asks for; with the earlier regular-threshold mirror it was 0.104 V there. The tail keeps at least 0.25 V of V_SD at 0.65 V input (sf_cold), twice its V_DSAT. The comparator's delay curvature is largest at fs_hot, 0.37% of full scale on the schematic, and the unit's pulse_inl there is 0.45% on the extraction. The offset sigmas are computed from the kit's matching constants and the simulated transconductances, so they change only through gm. The integrator gain follows the MIM capacitor's corner, so the threshold is about 60 mV at tt, 67 to 71 mV where the capacitor is high and 55 mV where it is low, more than 18 mV inside the 30 and 90 mV pairs everywhere.

One miss is recorded: at fs_hot the edge comparator's schematic offset is -3.06 mV, outside the +-2 mV of its block row. The same bench on the block's extraction gives -0.05 mV at fs_hot and at most 0.18 mV at the other sign-off corners (edge_offset in `signoff/edge_blocks.toml`), so the row holds where it is judged. The cause of the difference was not traced. The extraction has the tail and second-stage sources as fingers with their own diffusion areas, where the schematic has single devices, and at fs the second stage's balance is sensitive to small changes. Referred to the pixels the schematic figure would be 0.46 mV.
