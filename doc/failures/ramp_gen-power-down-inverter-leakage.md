# ramp_gen: standby current of the PD_RAMP inverter at ff_hot

The first cut of the power-down drove the switch gates from a minimum inverter (pfet_01v8 0.84/0.15, nfet_01v8 0.42/0.15). In power-down its PMOS is off with the whole supply across it, and at ff_hot it leaked 35 nA, which was nearly the whole of ramp_gen's 35.0 nA of standby current (ramp_gen_standby bench, schematic). Every other device stayed under 0.4 nA.

The inverter's PMOS is now 0.42/1. Standby at ff_hot fell to 0.03 nA, and the inverter still switches the bias switch and the pull-up well within the 11 us that the sequencer leaves before ramp start.
