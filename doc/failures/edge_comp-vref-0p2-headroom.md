# edge_comp: pair headroom at VREF 0.2 V

With the programmable threshold the edge comparator must decide at VREF 0.2 V. Its pfet_01v8_lvt pair then kept only 22 mV of V_SD at its trip at fs_hot and 34 mV at ff_hot with the old load (nfet_01v8, 2/4 um). nfet_01v8_lvt at the old size left 36 mV at fs_hot, and at W/L 20 (20/1 um) 105 mV, which left little for the extraction (schematic runs in the kit's compatibility mode).

At fs_hot the slow NMOS needs the most V_GS while the fast pair sits low, and the pair's V_SD at VREF 0.2 V is its V_SD at 0.4 V less about 0.19 V, so the load must give up about 0.3 V of V_SD at 0.4 V. The load is in weak inversion, where each decade of W/L buys only about 90 mV at 85 C. A shorter channel buys little: at W 24 um, L 0.8 um gave only 1.4 mV more than L 1 um, because the low-threshold device's threshold rises at short lengths.

The load is now nfet_01v8_lvt 28/0.8 um (W/L 35) with the sink XM13 at 56/0.8 um. The pair keeps 0.116 V at fs_hot on the extraction, and 22.4 um2 a device keeps the load's threshold sigma at that of the old 8 um2 nfet_01v8 (5.46 against 3.36 mV um).
