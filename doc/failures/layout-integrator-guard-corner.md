# integrator: metal1 on two sides of a guard ring

MDUMP and MRST were first generated with `viagb 100 viagr 100`, so that their rings carried metal1 on the bottom and on the right side. Both decks then failed at the ring corner. Magic reported mcon.2 (mcon spacing under 0.19 um) and met1.1/met1.2, and KLayout reported ct.2 and m1.1/m1.2 there, because the generator places the contacts of the two sides independently and they collide at the shared corner.

We keep metal1 on one side of each ring only (`viagr 100` on MDUMP and MRST, `viagb 100` on the switches) and reach that side with a short metal1 stub from the VSS rail. The same rule is used for every device in edge_comp.
