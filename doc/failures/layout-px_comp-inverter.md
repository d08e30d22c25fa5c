# px_comp layout: output inverter gate contacts and well

With default gate contacts at both ends, the minimum-size inverter devices (W 0.84 and 0.42 um, L 0.15 um) left one unused poly contact each, whose metal1 pad is under the 0.083 um2 minimum (met1.6, m1.6). The pfet well also sat 0.1 um below the neighbouring n-well at VDD (nwell.2a, hvi.5).

We draw the pfet with `topc 0` and the nfet with `botc 0`, so the two remaining contacts face each other and share one metal1 strap. A one-sided contact moves the device off the cell origin (pfet up 0.18 um, nfet down 0.155 um), and the ties and drain vias are placed for that. An n-well patch of the pfet well's width joins the two wells.
