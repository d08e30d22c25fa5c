# px_comp: load term above the offset target

With a 10 um2 NMOS mirror (W = 10 um, L = 1 um) the comparator offset came to 3.57 mV sigma, over the 3.3 mV design target.

The kit's constants give 3.0 mV for the 26 um2 pair and 1.5 mV for the load pair, but the load term is multiplied by gm_n / gm_p. That ratio is 1.26 at tt and 1.38 at ss_cold, not below one as we had assumed, because the lvt PMOS pair sits less deep in weak inversion than the NMOS load.

We enlarged the load to W = 24 um, L = 1.2 um (28.8 um2, W/L 20). The load term is now 1.16 mV at tt, the total 3.23 mV, and 40 mismatch samples at ss_cold give 3.3 mV.
