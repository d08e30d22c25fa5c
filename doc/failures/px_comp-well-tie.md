# px_comp: input pair n-well tied to the tail

With the n-well of the pfet_01v8_lvt pair tied to the tail, the held device had only 0.023 V of V_SD at 0.2 V input at ff, 85 C and 1.6 V, against the 0.1 V it needs. The held sense node also followed the ramp before the trip. With an 8 fF hold capacitor it moved by -17.6 mV at tt and -47 mV at ff_hot for the dark pixel (near 0.6 V).

The cause is the low |V_TH| of pfet_01v8_lvt at ff_hot. Without body effect the tail sits only about 0.3 V above a 0.2 V input, which is less than the V_GS of the NMOS load plus the margin.

We tied the well to VDD. The body effect lifts the tail, so the held device now has 0.191 V at that corner, while the tail source keeps 0.293 V of V_SD at 0.65 V input and ss_cold (its V_DSAT is 0.108 V). The held node then moves by under 1 mV with no hold capacitor at all.
