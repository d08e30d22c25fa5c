# Column benches: CPU time per conversion

The first column_threshold run at tt (twelve extracted units and the extracted ramp_gen, Sparse solver) took 18 minutes of one core for one 20 us conversion, where a conversion of the unit's flags bench takes about 5. Each comparator trip makes ngspice take about 220 time points over some 50 ns, a quarter of them rejected, at about five Newton iterations each. The flags bench has seven distinct levels a conversion, so its twelve units trip in seven bursts, while column_threshold spreads its 24 comparators at least 13 mV apart on purpose, so every one of them is a burst of its own. column_crowd holds three columns in one deck, because a d_cosim deck runs one transient and every crowd case needs its dark reference in the same run. At four corners the three column benches came to about 230 CPU-minutes, which with the unit's own runs could not fit 30 minutes of CI on 8 cores.

A looser tolerance was tried and dropped. With reltol 1e-3 the same run took 40 % fewer time points, but V_int of one unit moved by 5 mV of 363, about 0.8 mV of threshold.

Fix: every configuration uses KLU. On a 12 us copy of the tt run it solved in 213 s where Sparse took 351 s, with the same time points and V_int within 5 uV. The options stay method=gear and reltol=1e-4. The column alone then signs off in 21 minutes on 8 cores (121 CPU-minutes).

Running the unit and the column side by side in CI was tried and dropped. With sixteen simulations on eight cores each run took twice its time, and in a fresh-clone run three of the unit's flags runs passed their 20-minute limit and ramp_load its 30-minute one, so the unit failed. The configurations run one after the other again, and CI stays over its 30-minute aim.

## Attempts at CI time

1. KLU for every configuration (above): about 1.6 times faster on the column's runs, and the column alone then signed off in 21 minutes.
2. The unit and the column side by side: failed on time limits (above). ramp_load's part of that failure was probably the KLU stall found later (doc/failures/ramp_load-klu.md); the flags runs' part was the load.
3. One after the other, with 30 and 45 minutes allowed to the unit's flags and ramp_load runs: the fresh-clone CI run of commit 29d132c took 83 minutes and failed. The column signed off in 22 minutes, and the unit's runs other than ramp_load ended within about 20. ramp_load stalled with KLU (doc/failures/ramp_load-klu.md).
4. Less simulated, the same checked. These figures are from copies of CI's decks at tt, one thread each:
   - ramp_load is one column with two conversions, solved with Sparse: 8.7 minutes, not a stall.
   - The model bench's threshold search first runs fine steps (0.71 mV) about the model's threshold. This brackets the threshold whenever the model is within 1.8 mV, which leaves one twelve-unit run a corner where there were two. Where it does not bracket, the coarse and fine runs follow as before.
   - Project row hold_move is read from the flags bench, on its 24 pixels in both conversions. The inl bench at the nominal supply is then no longer needed, and inl runs at 1.6 V only, for pulse_inl.

   Tried and dropped:
   - ngspice's device bypass (`bypass=1`): 18 % faster on column_threshold, but it moved V_int by up to 3.3 mV.
   - A largest step of 50 or 100 ns in place of 10 ns: 1.5 % faster.
   - column_crowd as one column with three conversions (neighbours dark, then at 0.37 V, then at 0.425 V) in place of three columns with one ramp each. It was slower: the three columns trip at nearly the same moments, so they share their time points, while the one column simulates 55 us where each column simulated 15.

   Each run of signoff already uses one thread (it sets `num_threads=1`). The work left is about 240 CPU-minutes at four corners, counted as minutes of a run while eight run at once. The column's runs took 126 in the CI run of commit 29d132c. The unit's are estimated at about 115 from that run's times, less the runs dropped and with ramp_load at Sparse's time. That is over 30 minutes on 8 cores, even packed without a gap, and CI stays over its aim with the configurations one after the other. A fresh-clone run of `.ci/run` on commit 862b52e passed in 54 minutes: edge_column 27 minutes and edge_unit 25.
5. One unit a run where a bench checks one unit, and the unit and the column side by side. The flags bench runs one unit a pair (twelve runs of about 20 s a corner where the twelve-unit deck took 6 to 13 minutes), the model bench's search one unit a step, and column_threshold, supply_step and outside_ramp run ramp_gen with one unit and the rest of the line's load. column_crowd is four one-column decks read together (doc/failures/column_crowd-memory.md). Twelve units stay only in column_flags, column_crowd and ramp_load. With most runs short, the unit and the column keep eight cores busy when they run side by side, and the column's configuration lists its longest runs (ramp_load, column_flags, column_crowd) first. A fresh-clone run of `.ci/run` on commit f7adb5a took 18.5 minutes in all: edge_blocks 28 s, edge_unit_drawn 15 s, then edge_unit 929 s and edge_column 1,050 s side by side, 137 CPU-minutes. The longest single runs were column_flags at about 13 minutes a corner.
6. The modes. The unit gained its power-down switches, clamps and the SIGN flop, latch and inverters (215 devices in its extraction against 149), so a one-unit flags run takes 17.4 s where it took 13.5 s (tt, one thread, the machine otherwise idle). column_threshold runs at three references and column_flags sleeps between its conversions. A full local run took 1,848 s of sign-off with the unit and the column side by side, and a fresh-clone run 35.5 minutes with the unit held to four cores (`-j 4`), which then finished last; its processes used 260 CPU-minutes.
   - column_threshold was cut from twelve steps a reference to six and then to four (two a polarity, 10 % either side of the threshold), since the flags only bracket the threshold and V_int between the two bracketing pairs places it.
   - column_flags sleeps three cycles, not five.
   - A largest time step of 50 ns in the one-unit decks made a flags run 1.85 times faster with the same widths (within 0.06 ns), but broke the sequencer's co-simulation elsewhere: in the standby and model decks RAMP_START rose for 34 ns only. It was dropped, and every deck keeps 10 ns.
   - CI started the unit and the column first and ran the unit, the tests and the drawn configurations at a lower priority (nice 10), so that column_flags kept a core from the start (14 minutes a corner in place of 27). The fresh-clone run took 33.5 minutes, with 258 CPU-minutes, and the tests, loaded, failed on a timing assumption of their own (since mended). CI then went back to the drawn configurations first and the unit and the column side by side at one priority: in that fresh-clone run (commit 6f7ef48, 36.6 minutes, 278 CPU-minutes) column_flags at tt and ramp_load passed their 30-minute limit and the column failed, so CI runs at two priorities again.
7. A slower machine. A fresh-clone run of `.ci/run` on commit 219e4c8, on a machine of 8 cores at 2.0 GHz, took 61.5 minutes and failed: column_flags at every corner and ramp_load had not finished after their 30 minutes, so the column's rows gave no value, while edge_blocks, edge_unit_drawn and edge_unit signed off (edge_unit took 3,657 s). Run alone at tt on that machine (`signoff sim`, one thread), column_flags took 22.8 minutes and ramp_load 20.5, where the earlier machine had given column_flags about 14 minutes a corner in CI and ramp_load 8.7 minutes alone. In CI the column's runs also share the eight cores with the crowd benches' second decks (each corner's command runs two at a time), and the runs at nice 10 wait: one-unit flags runs took up to 14 minutes and ecomp_dc 18. Every configuration now doubles its time-outs (`patience = 2`), so a run is stopped after 60 minutes, or twice its own `minutes`. The fresh-clone run of commit 1029dce on the same machine then passed in 57.8 minutes, with 448 CPU-minutes: edge_column 2,370 s (OPEN on the listed fault line_cap_to_vdd only), in which column_flags took 30 to 33 minutes a corner and ramp_load 32, and edge_unit 3,448 s beside it; edge_blocks 1,223 s, edge_unit_drawn 569 s and the tests 403 s ran at nice 10 beside them. Its figures equal those of the run on commit 1af5566.
