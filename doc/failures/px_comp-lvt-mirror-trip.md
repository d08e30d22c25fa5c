# px_comp: trip point after the low-threshold mirror

With the mirror on nfet_01v8_lvt and the common-source device still on nfet_01v8, pulse_inl came to 3.6% at fs_hot and 1.6 V (inl bench, schematic). The 0.2 V pixel tripped 692 ns before the ramp reached it.

The common-source device needed about 0.15 V more V_GS than the mirror node has at balance, so the first stage had to be driven well off balance before the second stage switched. Near the bottom of the range, where the held device has the least V_SD and the first stage the least gain, that took tens of millivolts of input.

The common-source device is now nfet_01v8_lvt as well (W/L 80, unchanged), so the first-stage output again sits at the mirror voltage when it trips. pulse_inl is 0.35% at fs_hot and 0.03% at ss_cold, both at 1.6 V.
