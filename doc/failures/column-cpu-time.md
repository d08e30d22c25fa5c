# Column benches: CPU time per conversion

The first column_threshold run at tt (twelve extracted units and the extracted ramp_gen, Sparse solver) took 18 minutes of one core for one 20 us conversion, where a conversion of the unit's flags bench takes about 5. Each comparator trip makes ngspice take about 220 time points over some 50 ns, a quarter of them rejected, at about five Newton iterations each. The flags bench has seven distinct levels a conversion, so its twelve units trip in seven bursts, while column_threshold spreads its 24 comparators at least 13 mV apart on purpose, so every one of them is a burst of its own. column_crowd holds three columns in one deck, because a d_cosim deck runs one transient and every crowd case needs its dark reference in the same run. At four corners the three column benches came to about 230 CPU-minutes, which with the unit's own runs could not fit 30 minutes of CI on 8 cores.

A looser tolerance was tried and dropped. With reltol 1e-3 the same run took 40 % fewer time points, but V_int of one unit moved by 5 mV of 363, about 0.8 mV of threshold.

Fix: every configuration uses KLU. On a 12 us copy of the tt run it solved in 213 s where Sparse took 351 s, with the same time points and V_int within 5 uV. The options stay method=gear and reltol=1e-4. The column alone then signs off in 21 minutes on 8 cores (121 CPU-minutes).

Running the unit and the column side by side in CI was tried and dropped. With sixteen simulations on eight cores each run took twice its time, and in a fresh-clone run three of the unit's flags runs passed their 20-minute limit and ramp_load its 30-minute one, so the unit failed. The configurations run one after the other again, and CI stays over its 30-minute aim.
