# Flow: the flow's own LVS does not run

`make lvs` in the stock flow fails before any comparison. KLayout 0.30.8 stops reading the concatenated CDL with "Pin count mismatch between circuit definition and circuit call: 6 expected, got 7", at the spare-cell subcircuit of the platform's CDL, where `sky130_fd_sc_hd__nand2_2` is called. The sequencer's own netlist is not involved.

The flow script runs the flow up to `finish` and leaves LVS out. The routed sequencer has no LVS of its own yet, so it is judged only on its slacks and its detailed-route violations.
