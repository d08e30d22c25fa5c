# ecomp_dc: measures after a DC sweep

The pair's V_SD at VREF 0.2, 0.4 and 0.6 V is read from three DC sweeps of VINT after the transients. The first version measured against the vector `half` made after the transient and printed the three figures together after the last sweep. Every measure failed and signoff voided the run, because each analysis opens a plot of its own and vectors made in another plot are not seen.

Each sweep now makes its own `half` and `vsd_pair`, and each figure is printed by its own measure.
