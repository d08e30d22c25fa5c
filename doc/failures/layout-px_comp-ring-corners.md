# px_comp layout: metal1 at the corners of the bias source ring

The bias source ring was drawn with metal1 on the left, right and bottom sides (`viagl 100 viagr 100 viagb 100`). Magic reported mcon.2 and met1.1 at both bottom corners, and KLayout ct.2 and m1.1 at the same places.

At full coverage the bottom row of mcons runs into the side rows, which leaves mcons closer than 0.19 um and slivers of metal1 under 0.14 um.

We use `viagb 90`. The bottom metal1 then ends 0.8 um short of the side rows and still spans the inverter's ring sides, which are tied to it.
