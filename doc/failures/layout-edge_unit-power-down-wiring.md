# edge_unit layout: spacing errors around the bias switch and the SIGN latch

The first DRC run after the bias switch, the pull-up, the PD inverter and the SIGN latch were added to the unit gave three groups of spacing errors, all in the unit script's own wiring.

- Metal2 spacing (met2.2) at the switch. The via1 that ties the switch's guard ring to ground sat 0.45 um below the metal2 strap that joins the switch's line terminal to the pull-up. The kit's via1 pad is larger than the 0.26 um box it is drawn from, so the gap came out under 0.14 um. The ring's ground tie moved 0.3 um lower on the ring side.
- Metal3 spacing (met3.2) under the latches. The via3 that brings FLAG_LATCH across to the SIGN latch's gate sat 0.1 um above the FLAG_LATCH port pad, which is wider than the lane, so the two left a notch. The crossing track moved from 0.9 to 1.2 um.
- Metal4 spacing (met4.2) at the right edge. The IBIAS port pad, 0.6 um tall, came within 0.2 um of the ground track from the switch ring to the ground lane. The pad is now 0.4 um tall, as wide as its track, and the pin's track sits 0.8 um above the bias line.
