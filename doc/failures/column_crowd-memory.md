# column_crowd: four columns in one deck ran out of memory

With the bright crowd added, column_crowd held four columns of twelve extracted units, each with its own ramp_gen, in one deck, because a d_cosim deck runs one transient and every case needs its dark reference. In a full run of the column's configuration the four corners' decks took about 4.5 GB each, and the run at ss_cold was killed (ngspice exit code -9) after 20 minutes, while the others took 19 to 20 minutes each.

Every comparator trip in any of the four columns made ngspice solve the whole four-column matrix some 220 times, so the deck's cost grew with the columns times their trips.

Fix: column_crowd is a command bench that writes one deck a column (dark, 0.37 V, 0.425 V and 0.2 V crowds), runs two at a time and reads the four records together. The columns share no line, so nothing that the bench checks is lost. At ss_cold the four decks took 5.7 minutes and 11 CPU-minutes in all, where the three-column deck had taken 16 CPU-minutes.
