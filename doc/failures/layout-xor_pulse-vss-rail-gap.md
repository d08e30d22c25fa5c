# xor_pulse layout: VSS rail short of its pad

The first LVS run failed with 17 nets in the layout against 16 in the schematic. Every nfet body and the six nfet sources on VSS formed a net of their own (untied_substrate), and the VSS port held nothing.

The metal2 VSS rail was drawn from its first to its last via, which ends at x = 20.45 um, while the stub under the VSS pad started at x = 21.0 um. The pad was therefore an island, and the rail, the rings and the sources were never joined to the port. Magic's DRC cannot catch this, because a gap of that size is legal.

We started the stub at x = 20.3 um so that it overlaps the rail. LVS now matches with 20 devices and 6 ports.
