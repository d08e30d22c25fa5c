# Block benches at the corners and crossings

Each block's own bench was run once, outside CI, with `make crossings` on the schematic netlists of this revision. Besides the three sign-off corners it adds the crossings that the specification's ranges allow: fast and hot at the lowest supply (ff_hot_low: ff, 1.6 V, 85 C, cap low), and the passives against the transistors (ss_cold_caplow: ss, 1.6 V, -20 C, res and cap low; ff_hot_caphigh: ff, 1.95 V, 85 C, res and cap high). No block stopped working and none missed the figure it is built for.

| Figure | tt | ss_cold | ff_hot | ff_hot_low | ss_cold_caplow | ff_hot_caphigh |
|---|---|---|---|---|---|---|
| px_comp held-device V_SD at 0.2 V (V, at least 0.1) | 0.315 | 0.379 | 0.238 | 0.191 | 0.379 | 0.238 |
| px_comp tail V_SD at 0.65 V (V) / its V_DSAT | 0.607 / 0.119 | 0.293 / 0.108 | 0.897 / 0.130 | 0.601 / 0.130 | 0.293 / 0.108 | 0.897 / 0.130 |
| px_comp delay at 0.2 / 0.6 V (ns) | 133 / 173 | 128 / 161 | 130 / 185 | 102 / 176 | 128 / 161 | 130 / 185 |
| px_comp delay curvature (% of 8 us) | 0.055 | 0.038 | 0.095 | 0.153 | 0.038 | 0.095 |
| px_comp offset sigma, pair and load (mV) | 3.23 | 3.26 | 3.20 | 3.20 | 3.26 | 3.20 |
| px_chain held-node move before the trip, lit (mV) | 0.16 | 0.12 | 0.20 | 0.18 | 0.14 | 0.17 |
| integrator gain (V/us) | 0.323 | 0.289 | 0.363 | 0.360 | 0.322 | 0.289 |
| integrator current (uA) | 0.501 | 0.500 | 0.502 | 0.501 | 0.500 | 0.502 |
| edge_comp trip, rising / falling VINT (mV) | 400.3 / 399.6 | 400.3 / 399.5 | 400.3 / 400.0 | 400.5 / 400.2 | 400.3 / 399.5 | 400.3 / 400.0 |

The integrator gain follows the MIM capacitor's corner, so the threshold of about 60 mV at tt moves to about 69 mV where the capacitor is high (ss_cold, ff_hot_caphigh) and 55 mV where it is low (ff_hot). That stays more than 20 mV inside the 30 and 90 mV pairs. The offset sigmas are computed from the kit's matching constants and the simulated transconductances at each corner, so they change only through gm. The XOR's rise and fall delays stayed within 0.25 ns of each other at every corner.
