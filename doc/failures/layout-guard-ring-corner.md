# Layout: metal1 on two sides of a guard ring

Devices generated with metal1 on two adjacent sides of their tap ring (for example `viagb 100 viagr 100`) failed both decks at the shared corner. Magic reported mcon.2 and met1.1 or met1.2, and KLayout ct.2 and m1.1 or m1.2, because the generator places the contacts of each side on its own and they collide at the corner. This was met first on the px_comp bias source ring and then on MDUMP and MRST in the integrator.

Every ring now carries metal1 on one side only, or on two opposite sides, and is reached from there by a short metal1 stub. The first px_comp cut instead shortened the bottom side to 90% (`viagb 90`), which the revised layout no longer needs.
