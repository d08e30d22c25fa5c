# ramp_gen layout: RAMP entry into the line array

RAMP comes up the right edge on metal2 and must reach the metal4 plates of the line array without touching the metal3 bottom plates, which are VSS. The first via stack sat 0.75 um above the VSS shield, with its metal3 pad 1.05 um from the bottom plate of the first row. KLayout reported capm.2b_a (1.2 um from a bottom plate to other metal3) and Magic capm.11 (1.34 um from a capm edge).

The first row now starts 1.0 um higher, which leaves 2.05 um between the pad and the bottom plate and 2.25 um to the capm edge. The pad cannot move right instead, since the third column's bottom-plate strip and the VSS trunk take that side on metal4.
