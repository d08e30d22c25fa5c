# ramp_gen layout: stacked MIM line capacitance

The line capacitance is an m3_1 plate with an m3_2 plate above it, RAMP on the shared metal4 and VSS on metal3 and metal5. The first draw placed both kit cells with full contact coverage and the m3_2 cell centred on the m3_1 cell. Magic reported cap2m.8 (a cap2m contact must not cross a capm contact) 444 times, and met4.5b wherever the m3_2 bottom plate, wider than 3 um, came 0.335 um from the m3_1 bottom-plate strip.

We drew the m3_1 contact over the left 45 % of its plate (ccov +45) and the m3_2 contact over the right 45 % (ccov -45), so the two contacts no longer overlap, and moved the m3_2 cell 0.5 um left, which leaves 0.43 um to the strip. The VSS metal5 chains now run over the right half of each column, where the m3_2 top plate lies. The capacitance is unchanged, since the model and the extraction take the plate, not the contact.

The RAMP bus above the top row stood 0.75 um from the top cap2m edge and broke cap2m.11 (1.34 um to metal4 that is not the plate). It now stands 1.5 um away, joined to each column by its metal4 chain.
