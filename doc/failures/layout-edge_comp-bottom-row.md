# edge_comp layout: the bottom row

The power-down clamps and the output inverter share one row under the mirror. The first cut failed Magic's DRC in three places:

- The inverter's pfet well and the PD_B clamp's well were 0.09 um apart (nwell.2a, 1.27 um). Both wells are at VDD, so one n-well rectangle now covers the two devices.
- Each clamp's gate leaves its bottom contact on a metal1 stub down to a via. A stub narrower than the via's metal1 pad left notches of 0.015 um (met1.2). The stub is now as wide as the gate contact's pad.
- Two via1 side by side at the foot of the VDD riser stuck out below the riser's end and left met2.2 and via spacing errors. One via remains, and the riser runs down past it.

The mirror and the sink have ring metal only on their outer sides, because the out1 riser runs between them and the sink's gate bar crosses the inner side of its own ring to reach it.
