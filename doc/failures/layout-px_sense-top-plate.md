# px_sense layout: top plate contact too close to the MIM

The SENSE top plate of XCH is on metal5 and the metal4 under it is the VSS bottom plate, so the plate is brought down beside the capacitor. A metal5 stub leaves the plate to the left and a via4 drops it onto a metal4 island, where a via3 and via2 stack reaches the SENSE metal2.

The first cut put the island 0.3 um from the bottom plate. Magic's full rules reported cap2m.11, because metal4 that is not part of the capacitor must stay 1.34 um from the MIM. Once the capacitor had moved right, a second run reported met5.2 for the 0.24 um gap between the stub and the plate.

We moved the capacitor 0.6 um to the right, which gives the island 1.4 um of clearance, and extended the stub so that it overlaps the top plate. The VSS stack on the right lands on the bottom plate itself, about 0.8 um from the MIM.
