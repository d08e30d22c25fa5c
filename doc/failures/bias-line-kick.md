# Bias line kicked at every comparator trip

The bias_kick bench (one unit, schematic, tt) showed the source-gate voltage of every current source step by 5.8 mV in the 1.2 us after the first comparator trip. The integrator current fell by about 1.7% for about a microsecond, which puts a systematic error of roughly 1 mV on the threshold.

Decoupling alone did little. With 2, 5 and 10 pF from VBP to VDD the step fell to 4.2, 2.5 and 1.6 mV, but the kick then settled more slowly, so the charge lost by the integrator during a pulse hardly changed. The kick came from the pixel comparators' second-stage sources, four 4/4 um devices each (64 um2 of gate on VBP), whose channels change charge as they enter triode when the stage switches.

The second stage of px_comp now draws from two 1/1 um devices (2 um2 of gate, about 0.9 uA each), whose matching plays no part in the threshold. Two 10/10 um PMOS gates (about 1.7 pF in inversion) decouple VBP to VDD in the unit. The step is now 0.23 to 0.27 mV at tt, ss_cold, ff_hot and fs_hot (schematic), and power at tt rose from 20.5 to 22.2 uW. The edge comparator kept its unit sources (see edge_comp-second-stage-offset.md).

The integrator's slope still differs by 3 to 9% between the start and the end of a pulse. That part is the capacitance on V_int, which falls as the edge comparator's input device turns off above VREF, and not the current, which stayed within 1.7% in the same run.
