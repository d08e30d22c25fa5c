# integrator: VINT via stack too close to the MIM

VINT leaves the top plate of XCINT on a metal4 strap that ends on a small metal3 island, from which via2 drops to the VINT wire on metal2. With the island 0.7 um below the bottom plate, DRC failed in both decks. Magic reported capm.11 (MIM to unrelated metal3 under 1.34 um) and KLayout reported capm.2b_a (bottom plate metal3 to other metal3 under 1.2 um).

We moved the island down so that its top edge is 1.25 um from the bottom plate and 1.45 um from the MIM, and stacked via2 and via3 inside it. The VINT pad sits beside the island, so no metal3 of the block lies over it.
