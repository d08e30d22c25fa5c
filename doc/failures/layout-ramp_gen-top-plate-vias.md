# ramp_gen layout: via4 refused on the C_r top plates

The first cut joined the seven C_r top plates on metal5, with a via4 on each plate and metal5 bars across the rows, because every row of plates also carries the metal4 strips of the bottom plates. Magic reported 14 errors, "Can't overlap those layers" and "This layer can't abut or partially overlap between subcells", one pair at each via4. The top plate of the kit's cap_mim_m3_1 is a MIM contact over its whole area, and Magic allows no via4 on it from the parent cell.

We now join the top plates on metal4 alone. A 4 um bridge chains the plates up each column to a bus above the array, and the bottom-plate strips stop 0.56 um below that bus. The strips are joined instead by a metal4 line in the gap under the second row, which runs on to the VSS trunk at the right edge. The first plate of the bottom row brings vcr down on a metal4 strap to the lane below the array, as the integrator does for VINT.
