# One-unit benches

The flags bench and the model bench's threshold search now simulate one extracted unit a run. A twelve-unit deck costs far more than twelve one-unit decks, because every comparator trip makes ngspice solve the whole matrix some 220 times. The shared ramp line is still checked by the column benches, which keep twelve units.

## Flags bench

The flags deck holds one `edge_unit` with the bench ramp, the sequencer, the two photodiode models, the bias sink and the flag load. It reads the pair index `pair` of the row's sweep, sets that pair's levels from the table of pairs before the transient, and runs two conversions, the first after reset. An index outside the table stops ngspice with an error, so the run is void.

The post script prints every figure under the real pair index, for example `conv1_pair7_width_us`. It prints `wrong_flags` as 1 when either conversion's flag is wrong, and `hold_move_mv` from the unit's two pixels in both conversions. The deck writes the simulator's own time points, without the 10 ns output grid of the old deck, so widths are no longer rounded to about 0.5 mV of ramp.

`make sim-typ` runs the twelve pairs at tt side by side and prints one table of flags and widths from the twelve logs. `make corners` does the same at every corner and then runs the inl bench at 1.6 V.

## Comparison at tt

We compared the new deck with the twelve-unit deck that it replaces, both on the extracted unit of `signoff/edge_unit.toml` at tt.

- Old run: `signoff sim signoff/edge_unit.toml flags --corner tt` in a scratch clone of the project before this change, with its output interpolation removed so that both decks are read at the simulator's time points, and with the photodiode nodes of two units saved as well.
- New run: `signoff sim signoff/edge_unit.toml flags --corner tt --at pair=0,...,11`.

Held levels are read 10 ns before ramp start. Widths are in mV of ramp, the width times the ramp slope that the bench reads between the pair's two trips. Both conversions gave the same figures to 0.01 mV, so the second is shown.

| Pair | A, B (V) | Held A, B old (mV) | Held A, B new (mV) | Width old (mV) | Width new (mV) | Change (mV) | Flag old, new |
|---|---|---|---|---|---|---|---|
| 0 | 0.2, 0.2 | 197.49, 197.49 | 195.71, 195.71 | 0 | 0 | 0 | 0, 0 |
| 1 | 0.4, 0.4 | 397.48, 397.48 | 395.70, 395.70 | 0 | 0 | 0 | 0, 0 |
| 2 | 0.6, 0.6 | 598.54, 598.54 | 598.80, 598.80 | 0 | 0 | 0 | 0, 0 |
| 3 | 0.23, 0.2 | 227.49, 197.49 | 225.71, 195.71 | 31.14 | 30.29 | -0.85 | 0, 0 |
| 4 | 0.57, 0.6 | 567.47, 598.54 | 565.69, 598.80 | 30.72 | 33.49 | +2.77 | 0, 0 |
| 5 | 0.29, 0.2 | 287.49, 197.49 | 285.70, 195.71 | 92.31 | 90.94 | -1.37 | 1, 1 |
| 6 | 0.6, 0.51 | 598.54, 507.48 | 598.80, 505.69 | 91.90 | 93.66 | +1.77 | 1, 1 |
| 7 | 0.2, 0.29 | 197.49, 287.49 | 195.71, 285.70 | 92.30 | 91.13 | -1.17 | 1, 1 |
| 8 | 0.51, 0.6 | 507.48, 598.54 | 505.69, 598.80 | 91.87 | 93.86 | +1.99 | 1, 1 |
| 9 | 0.4, 0.2 | 397.48, 197.49 | 395.70, 195.71 | 204.33 | 202.37 | -1.96 | 1, 1 |
| 10 | 0.4, 0.6 | 397.48, 598.54 | 395.70, 598.80 | 204.18 | 205.10 | +0.92 | 1, 1 |
| 11 | 0.6, 0.4 | 598.54, 397.48 | 598.80, 395.70 | 204.20 | 204.90 | +0.71 | 1, 1 |

No flag changed. `hold_move_mv` was 0.933 mV over the 24 pixels of the old run and 0.940 mV at most over the twelve new runs (pair 8). Per pixel the new runs move 0.01 to 0.05 mV more than the old.

Every width change is the sum of three parts, and what remains is 0.02 mV or less.

- **Pixel levels.** Every lit pixel holds 1.78 mV lower in the new deck, and the dark pixels 0.26 mV higher. The reset pedestal is 1.43 mV among twelve units and 1.17 mV alone, where PIX_RST drives two reset switches instead of 24. The photodiode model samples its reset level while its light is already turning on, because the sample switch opens 0.05 V of delayed PIX_RST below the point where the light starts. How much light the sample takes depends on where the simulator's time points fall in those few nanoseconds. It took none in the twelve-unit deck and 2.05 mV in the one-unit deck. A lit and a dark pixel therefore differ by 2.04 mV more in the new deck (pairs 4, 6, 8, 10 and 11), and two lit pixels by the same amount as before.
- **Step at ramp start.** At the clock edge where INT_RST falls and the ramp starts, every held node steps down within 1 ns, after the moment where the bench reads the held level. The step is 10.1 mV at 0.2 V, 6.9 mV at 0.4 V and 4.4 mV at 0.6 V among twelve units, and 5.6, 4.3 and 3.2 mV for one unit. A lower pixel steps further, so the difference that the comparators see is wider than the held difference. For pair 5 it is 1.49 mV wider among twelve units and 0.61 mV alone, and for pair 9 it is 3.21 and 1.31 mV wider. This accounts for all of the width change of pairs 3, 5, 7 and 9 measured as width times 50 mV/us.
- **Slope reading.** In the twelve-unit deck the other units' trips disturb the shared line, so the slope read between one pair's two trips ranged from 48.8 to 50.7 mV/us. Alone it ranges from 49.8 to 50.1 mV/us. This moves the width in mV by -0.56 to +0.86 mV (pairs 3 and 4, whose pulses last 0.6 us, the most).

The step comes from the shutter. SHUTTER falls on the same clock edge as RAMP_START rises, and the shutter switch (nfet_01v8, 0.42/0.5 um) injects its channel charge into the held node as it turns off. A one-unit flags run at tt (pair 5, with SHUTTER and PD_A saved) shows SHUTTER at the rail within 5 ns of the edge, the photodiode node pulled back to VRST by the anti-blooming switch, and the held nodes 5.1 mV (0.288 V) and 5.8 mV (0.198 V) lower 5 ns later, with no further move. The charge grows with the switch's gate drive, so a lower pixel steps further. Why the step is about twice as large among twelve units was not found. The bench's held levels are read 10 ns before the edge and do not include the step, so the printed levels overstate the level that the comparators see by 3 to 10 mV. It is a systematic part of every threshold that the benches measure, and this revision leaves it as it is.

## Model bench

The threshold search keeps its rounds. Each polarity takes six differences in fine steps of 5/7 mV about the model's thresholds, the coarse search in 5 mV steps follows when they do not bracket, and the flags are checked as before. Each difference is now its own deck of one unit and one conversion. Two decks run at a time, each on one thread, so the command at four corners keeps eight ngspice at most.

| Figure at tt | Old, twelve units a round | New, one unit a run |
|---|---|---|
| unit_threshold_pos_mv | 59.957 +- 0.36 | 60.672 +- 0.36 |
| unit_threshold_neg_mv | 59.970 +- 0.36 | 60.685 +- 0.36 |

The new run is `signoff sim signoff/edge_unit.toml model --corner tt`. Both thresholds moved up by one fine step. The shared bracket edge lies at a held difference of 60.31 mV (A above B) and 60.33 mV (B above A). There the one-unit runs did not flag, and the twelve-unit column did. The step at ramp start explains the direction. Interpolated from the flags runs' steps, it widens a 60 mV pair near 0.4 V by about 0.9 mV among twelve units and 0.35 mV alone, so the column flagged about 0.5 mV of difference earlier. We checked it with scratch copies of the old column round and of the new runs at the bracket edge, with V_int saved. At the same held difference of 60.31 mV, V_int at the latch was 402.90 mV among twelve units and 399.24 mV alone. The column's neighbouring units give 7.1 mV of V_int per mV of difference, so the gap is 0.52 mV of difference. The column round itself gave the old bracket again (59.60 mV clear, 60.31 mV flagged).

The model's thresholds at tt are 60.676 and 60.688 mV, so `threshold_error_mv` is now 0.004 mV. signoff takes a figure that small for one printed without its unit's prefix, and the model_agreement row reads "not measured" at tt until the model bench lists that figure in its `as_printed`.

## Run times

Times were taken on this machine, shared with other work, with ngspice on one thread.

| Run | Wall time |
|---|---|
| Old flags deck, twelve units, tt | 389 s |
| New flags deck, one pair, tt (`--at pair=7`, with signoff's set-up) | 16.6 s |
| New flags bench, twelve pairs, tt, two at a time (`make sim-typ SIM_JOBS=2`) | 77 s (140 s of CPU) |
| One search deck, one unit, one conversion | 9.1 s |
| Old search round, twelve units, one conversion (scratch copy) | 194 s |
| Model bench, tt, one search round | 135 s (169 s of CPU) |
