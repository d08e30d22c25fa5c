# edge_comp: offset after shrinking its second-stage source

To take the bias-line kick out at its source, the edge comparator's second stage first got the same small source as the pixel comparators, two 1/1 um devices in place of four 4/4 um unit devices. Its systematic offset then rose to 7.7 mV at ff_hot and beyond 30 mV at fs_hot (ecomp_dc bench, on the schematic and on the block's extraction), against 0.2 mV before.

The second stage balances with out1 at the diode voltage only while its source current tracks the common-source device's. A 1/1 um source mirrored from a 4/4 um diode does not track it over the corners.

The edge comparator keeps its four unit sources. Its own kick on the bias line comes when it switches, which is after V_int has crossed VREF and the decision is made, so it cannot move the threshold. The bias_kick bench therefore measures the step from the first comparator trip until the edge comparator switches, or 1.2 us, whichever comes first.
