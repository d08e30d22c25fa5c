# ramp_gen: RC filter on the output source's gate slowed the wake

With the line capacitance on VSS, supply to RAMP at 1 MHz was still -25.7 dB at tt (ramp_gen_psrr, schematic). At that frequency VBPR follows VDD only through its decoupling, while the bias sink's 1 pF pulls it towards VSS, so the output source MPOUT injects a supply-dependent current into the line.

We first gave MPOUT's gate its own node, 500 kohm from VBPR with 2 pF to VDD. That reached -41 dB at 1 MHz, but after PD_RAMP fell the ramp source needed 13 us to come within 0.1 % of its current, because the filter capacitor discharges into VBPR and holds the diodes off their current until it settles. The sequencer allows 11 us.

We dropped the filter and decoupled VBPR with eight 10/10 gates in place of two. On the extracted layout, supply to RAMP is -32.9 dB at 1 MHz at tt (-31.4 dB at ff_hot), and the ramp source is back within 0.1 % 6.0 to 6.6 us after PD_RAMP falls (ramp_gen_psrr and ramp_gen_standby, four corners).
