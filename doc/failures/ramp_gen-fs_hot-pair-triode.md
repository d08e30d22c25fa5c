# ramp_gen: buffer input pair in triode at the bottom of the ramp at fs_hot

The first cut of the ramp buffer had an nfet_01v8 mirror load (W = 4 um, L = 1 um) under its lvt PMOS pair, and an nfet_01v8 output device. At fs_hot with RAMP at 0.15 V the fast lvt pair needs little V_SG while the slow, regular NMOS load needs the most V_GS, so the pair's drains sat almost at its sources and the pair went into triode. The loop's unity-gain frequency fell from 0.76 MHz at 0.4 V to 0.38 MHz at 0.15 V (ramp_loop bench, schematic of ramp_gen, extracted units), which would slow the start of every ramp.

We moved the load (MLD1, MLD2) and the output device (MOUT) to nfet_01v8_lvt with the same sizes, so the mirror's V_GS drops by about 0.2 V. With the same Miller network the unity-gain frequency at 0.15 V rose from 0.38 to 0.68 MHz at fs_hot, and with the final nulling resistor it is 0.90 MHz (phase margin 86 degrees). The same skew had already cost px_comp its headroom (px_comp-fs_hot-headroom.md).
