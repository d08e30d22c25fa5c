# supply_step: pulse widths rounded to the output grid

The first supply_step runs gave width changes of exactly 1.0, 1.5 and 2.0 mV at the three step moments. The one-unit decks wrote their records with `option interp`, on the 10 ns grid of the transient's step, and a width read from a record on that grid is rounded to 10 ns, 0.5 mV of ramp at 50 mV/us. That is a sixth of the row's 3 mV.

Fix: the one-unit decks of the column write the simulator's own time points, as the flags deck does. At tt the worst change went from 2.00 mV on the grid to 1.68 mV. The model bench's search keeps the grid, because it reads only held levels and flags.
