# px_comp: delay curvature at ff_hot and 1.6 V

With a small common-source device (W = 5 um, L = 0.5 um) the comparator tripped 218 ns before the ramp reached a 0.2 V input at ff, 85 C and 1.6 V, but 42 ns after it at 0.6 V. The delay curvature reached 1.5% of the 8 us full scale, over the 1% INL limit.

The common-source device needed more V_GS for its 2 uA than the mirror has at 0.5 uA, so at balance the first-stage output sat about 0.1 V above the mirror node. The ramp-side input device then had 0.1 V less V_SD than the held device, and at the bottom of the range at ff_hot it left saturation, which moved the trip point with the input level.

We sized the common-source device at W = 24 um, L = 0.3 um (W/L 80, four times the mirror's W/L for four times its current), so the first-stage output sits at the mirror voltage at balance. The curvature is now 0.15% at ff_hot and 1.6 V and at most 0.1% elsewhere, and the systematic offset is about -1 mV.
