# px_comp: held-device headroom at fs_hot

At the skewed corner fs, 85 C and 1.6 V the held input device kept only 0.104 V of V_SD at 0.2 V input (px_comp_headroom bench, schematic), where the fast PMOS pair sits low and the slow NMOS mirror needs the most V_GS. The 0.2 V pixel then tripped early, and pulse_inl reached 0.88%.

We moved the mirror load to nfet_01v8_lvt. The kit's matching constant for it is 5.46 mV um against 3.36 mV um for nfet_01v8, so the load grew from 24/1.2 um to 36/1.2 um (W/L 30, 43 um2) to keep its input-referred term near 1.6 mV. The held device now keeps 0.212 V at fs_hot, and the comparator's offset sigma from the kit's constants is 3.40 to 3.49 mV over the four corners (px_comp_offset bench, schematic).
