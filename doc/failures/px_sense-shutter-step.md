# px_sense: shutter step depends on the pixel level

With only the comparator gate on the sense node (about 60 fF), closing the shutter dropped the held level by 15 mV for a dark pixel and 29 mV for a pixel near 0.25 V at tt, and by 23 mV and 38 mV at ff_hot. The level-dependent part acts as a gain error of about 4% on the pixel difference, which moves the 60 mV threshold by 2 to 3 mV.

The cause is channel charge and gate overlap of the shutter switch. Its overdrive grows as the sense level falls, so a brighter pixel takes more charge.

We added a 0.24 pF cap_mim_m3_2 (11 um by 11 um) from SENSE to VSS. The step is now 2.6 mV and 5.4 mV at tt and 4.3 mV and 7.5 mV at ff_hot, where the lit values include about 2 mV of photocurrent discharge in the 30 ns read window. The ramp coupling was never the limit with the well at VDD, because it stays under 1 mV without the capacitor.
