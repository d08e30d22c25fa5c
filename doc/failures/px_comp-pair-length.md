# px_comp: short input pair loses the bottom of the range

A pair of W = 52 um and L = 0.5 um (the same 26 um2 as the final pair) left the held device 0.047 V of V_SD at 0.2 V input at ff, 85 C and 1.6 V.

At the higher W/L the pair needs less V_SG for its 0.5 uA, so the tail sits lower and the NMOS load takes most of what is left.

We kept the area and went back to W = 26 um and L = 1 um, which gives 0.191 V at that corner with the well at VDD.
