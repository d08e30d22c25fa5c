# ramp_gen layout: rows of the line capacitance

The 480 um of pfet_01v8_lvt gate on RAMP lie in four rows of ten fingers under C_r. The rows were first stacked with their tap rings sharing a side, as the unit PMOS in the bias row share theirs. Magic reported mcon.2 and met1.2 at both ends of every shared side, because the side contacts of two rings meet there at different pitches. Side by side the rings line up, but one above the other they do not.

We gave every row its own ring, 0.6 um apart. That left 0.07 um between the wells (nwell.2a, hvi.5), so an n-well patch now joins each pair of rows. LVS then found three rows that reached VDD only through the well, since the metal1 strap on the left ring side stopped at the first row. The strap now runs up to the top row, and DRC and LVS pass.
