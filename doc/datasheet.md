# rumpulse-edge datasheet

rumpulse-edge flags an edge between two neighbouring pixels on SKY130 (1.8 V devices, 1.6 to 1.95 V, -20 to 85 C). Each pixel's held sense voltage is compared with a shared ramp (0.15 to 0.65 V at 50 mV/us), so its comparator gives a pulse whose width follows the voltage. An XOR gate leaves a pulse as long as the difference of the two, which gates 0.5 uA into about 1.5 pF at the integrator's node (a MIM plate with the edge comparator's gate and the wiring). An edge comparator holds the result against VREF (0.4 V), and the pair is flagged when the two pixels differ by more than 60 mV. A kit latch keeps the answer on FLAG, and the sequencer edge_seq runs one conversion every 20 cycles of a 1 MHz clock.

## Ports

| Port | Direction | Level or range | Notes |
|---|---|---|---|
| VDD, VSS | supply | 1.6 to 1.95 V | |
| IBIAS | input | 1 uA drawn out of the pin, about VDD - 1.1 V | the sink must have 1 Gohm or more of its own impedance; the pin is opened in power-down |
| VRST | input | 0.6 V | sense-node reset level |
| VREF | input | 0.4 V | edge comparator reference |
| RAMP | input | 0.15 to 0.65 V at 50 mV/us | shared by a column |
| PIX_RST, SHUTTER, INT_RST, FLAG_LATCH | input | CMOS, 0 to VDD | from edge_seq |
| PD | input | CMOS, 0 to VDD | power-down, active high, from edge_seq |
| PD_A, PD_B | analog | 0.15 to 0.6 V | photodiodes, about 10 fF each |
| FLAG | output | CMOS, 0 to VDD | Q of the kit latch |
| SIGN | output | CMOS, 0 to VDD | 1 where A's held level is above B's; defined where FLAG is 1 |

The subcircuit's port order is VDD, VSS, IBIAS, VRST, VREF, RAMP, PIX_RST, SHUTTER, INT_RST, FLAG_LATCH, PD, PD_A, PD_B, FLAG, SIGN. The sequencer edge_seq has CLK (1 MHz), an active-low asynchronous RST_N, EXT_RAMP and SLEEP, and drives PIX_RST, SHUTTER, RAMP_START (to the ramp generator), INT_RST, FLAG_LATCH, PD_RAMP (the ramp generator's power-down) and PD (the units' power-down).

| Cycles | PIX_RST | SHUTTER | RAMP_START | INT_RST | FLAG_LATCH |
|---|---|---|---|---|---|
| 0 to 1 | 1 | 1 | 0 | 1 | 0 |
| 2 to 5 | 0 | 1 | 0 | 1 | 0 |
| 6 to 16 | 0 | 0 | 1 | 0 | 0 |
| 17 | 0 | 0 | 1 | 0 | 1 |
| 18 to 19 | 0 | 0 | 0 | 1 | 0 |
| asleep, and the idle cycles after a wake | 0 | 0 | 0 | 1 | 0 |
| RST_N low | 1 | 1 | 0 | 1 | 1 |

The reset levels are forced at once while RST_N is low, with or without a clock, so, once the bias line has settled, FLAG is written 0 before the first conversion. After power-up the bias line settles as after a wake (Modes, Power-down and wake), so RST_N is held low that long after VDD is up: a reset over a single clock edge right after a fast supply ramp leaves FLAG at 1 until the first conversion's strobe. RST_N must stay low over one rising clock edge so that the counter starts from a known state, and the first rising edge after its release starts cycle 0.

SLEEP and EXT_RAMP are sampled only at the edge that ends a conversion's cycle 19, so PD and PD_RAMP never change inside a conversion. While SLEEP is high, PD and PD_RAMP are high, every edge is such an edge, and the sequencer holds the levels of cycle 19 (INT_RST high, the others low), so no conversion starts. PD_RAMP is also high while the sampled EXT_RAMP is. Where PD falls after SLEEP, or PD_RAMP after EXT_RAMP, the sequencer adds five idle cycles with the levels of cycle 19 before the next cycle 0, so the bias lines have 11 us to settle before the ramp starts. A SLEEP that rises inside a conversion takes effect after it. EXT_RAMP and SLEEP must be synchronous to CLK.

While RST_N is low, PD follows SLEEP and PD_RAMP follows PD, so a chip that powers up asleep stays in standby, and the edge comparators' clamps hold DEC at 0, so the reset still writes FLAG 0. The first edge after the reset samples SLEEP. With SLEEP low, that edge starts cycle 0 with no idle cycles, and an EXT_RAMP held high raises PD_RAMP on it. A SLEEP that falls inside a reset, or an outside ramp that ends in one, is followed at once, so RST_N is then held low for five cycles or more after the fall to give the bias lines 11 us.

## Results

Every figure below was made by `signoff run signoff/edge_unit.toml` in the fresh-clone run of `.ci/run` on commit 1af5566 on 8 cores (verdict SIGNOFF PASS), and the last column gives its run folder under build/signoff/edge_unit. It solved every deck with KLU. The flags bench runs one unit a pair, so its folders are spec/flags/{corner}_pair_0 to 11. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.6 V, -20 C, capacitors high), ff_hot (ff, 1.95 V, 85 C, capacitors low) and fs_hot (fs, 1.6 V, 85 C). The mismatch rows use 40 samples at ss_cold. Minimum and maximum are taken over the corners that the row's bench ran, and the corner of each figure is given in parentheses.

| Row | Limit | Minimum | Typical | Maximum | Source | Run folder |
|---|---|---|---|---|---|---|
| Wrong flags, twelve pairs, 1.8 V, 27 C, typical (flags_typ) | at most 0 pairs | | 0 (tt) | | extracted layout | spec/flags/tt_pair_{0 to 11} |
| Wrong flags, twelve pairs, every corner (flags_corners) | at most 0 pairs | 0 | 0 (tt) | 0 | extracted layout | spec/flags/{corner}_pair_{0 to 11} |
| Pulse-width INL, 0.2 to 0.6 V, at 1.6 V (pulse_inl) | at most 1 % | 0.076 % (ss_cold) | 0.085 % (tt) | 0.434 % (fs_hot) | extracted layout | spec/inl/{corner}_vdd_1.6 |
| Threshold sigma, A above B (threshold_sigma_pos) | at most 10 mV | | | 6.30 mV (ss_cold) | extracted layout | spec/mc/ss_cold_sample_1 to 40 |
| Threshold sigma, B above A (threshold_sigma_neg) | at most 10 mV | | | 5.37 mV (ss_cold) | extracted layout | spec/mc/ss_cold_sample_1 to 40 |
| Instances deciding +-30 and +-90 mV (decisions_mc) | at least 38 of 40 | 40 of 40 (ss_cold) | | | extracted layout | spec/mc/ss_cold_sample_1 to 40 |
| Power during conversion (power), judged at tt | at most 45 uW | 19.20 uW (ss_cold) | 21.96 uW (tt) | 25.30 uW (ff_hot) | extracted layout | spec/power/{corner} |
| Model threshold against the transistors, worse polarity (model_agreement) | at most 4 mV | 0.71 mV (fs_hot) | 1.43 mV (tt) | 1.43 mV (ss_cold) | model against extracted layout | spec/model/{corner} |
| Sequencer bench and reset test (logic_bench) | at most 0 failures | | 0 of 121,672 checks | | model and RTL in Icarus | spec/logic/tt |
| Sequencer setup slack, 5 % derate (flow_setup_slack) | at least 0 ns | 596.23 ns (slow) | | 598.62 ns (fast) | routed sequencer, OpenROAD | spec/flow/tt |
| Sequencer hold slack, 5 % derate (flow_hold_slack) | at least 0 ns | 0.142 ns (fast) | | 0.531 ns (slow) | routed sequencer, OpenROAD | spec/flow/tt |
| Sequencer route violations (flow_route_violations) | at most 0 | | 0 | | routed sequencer, OpenROAD | spec/flow/tt |
| Threshold sigma, A above B, stretch | at most 6 mV | | | 6.30 mV (ss_cold), missed | extracted layout | spec/mc/ss_cold_sample_1 to 40 |
| Threshold sigma, B above A, stretch | at most 6 mV | | | 5.37 mV (ss_cold) | extracted layout | spec/mc/ss_cold_sample_1 to 40 |
| Model edges right on a 64 by 64 image, stretch (image_accuracy) | at least 98 % | 99.68 % (ff_hot) | 99.73 % (tt) | 99.78 % (ss_cold) | model, parameters from the extracted layout | spec/model/{corner} |
| Extracted threshold with the bench ramp, A above B (project row unit_centre_pos) | 58 to 62 mV | | 59.93 mV (tt) | | extracted layout | spec/model/tt |
| Extracted threshold with the bench ramp, B above A (project row unit_centre_neg) | 58 to 62 mV | | 59.90 mV (tt) | | extracted layout | spec/model/tt |
| FLAG before the first strobe, VDD up before the reset (project row flag_reset) | within 0.1 of VDD | 1.9e-9 of VDD (ss_cold) | 2.6e-9 of VDD (tt) | 4.8e-8 of VDD (ff_hot) | extracted layout | spec/power/{corner} |
| Held-node movement before its trip, light on, two pixels a run in two conversions (project row hold_move) | at most 3 mV | 0.83 mV (ss_cold) | 0.95 mV (tt) | 1.07 mV (ff_hot) | extracted layout | spec/flags/{corner}_pair_{0 to 11} |
| Threshold from V_int of a 90 mV pair, scaled (project row threshold_estimate) | 40 to 80 mV | 52.8 mV (ff_hot) | 59.4 mV (tt) | 66.5 mV (ss_cold) | extracted layout | spec/power/{corner} |
| SIGN wrong where FLAG is 1, one unit a pair, two conversions (project row flag_signs) | at most 0 pairs | 0 | 0 (tt) | 0 | extracted layout | spec/flags/{corner}_pair_{0 to 11} |
| Standby, VDD and IBIAS with PD high, judged at tt (project row standby) | at most 10 nA | 0.46 nA (ss_cold) | 2.97 nA (tt) | 530 nA (ff_hot) | extracted layout | spec/standby/{corner} |
| FLAG after a reset that starts with SLEEP high (project row flag_asleep) | within 0.1 of VDD | 1.9e-9 of VDD (ss_cold) | 2.6e-9 of VDD (tt) | 4.8e-8 of VDD (ff_hot) | extracted layout | spec/standby/{corner} |
| Wrong FLAG or SIGN in the first conversion after a wake (project row wake_decision) | at most 0 pairs | 0 | 0 (tt) | 0 | extracted layout | spec/standby/{corner} |

The same run caught the configuration's four planted faults: the edge comparator's inputs swapped (flag_reset), C_int drawn at half its size (threshold_estimate), the bias pin's series switch left out (standby), and FLAG_LATCH one cycle early in the sequencer (logic_bench). Under the faults FLAG sat at the rail in reset (1.0 of VDD), threshold_estimate fell to 34.2 mV at tt and 29.0 mV at ff_hot (under its 40 mV bound), standby rose to 2,004 nA at tt, 1,001 nA of it through the bias pin, and the logic bench counted 613 failures.

The run folders hold the extraction: each cells.spice holds the unit's flat Magic extraction, with wiring capacitance and no wire resistance, and the kit cells of the benches (the sequencer's buffers sky130_fd_sc_hd__buf_4 and the flag loads sky130_fd_sc_hd__buf_1) extracted from the kit's own layout. The netlist column of signoff's values.csv reads "configured" for every row. The drawn checks (DRC, LVS, the bias_step row and the layout fault) belong to `signoff run signoff/edge_unit_drawn.toml`, and the leaf blocks' own rows to `signoff run signoff/edge_blocks.toml`, which are not part of this table.

## Column

The column edge_column places twelve units on shared lines with its own ramp generator ramp_gen, a replica of the integrator: the same unit PMOS source from an identical pair of bias diodes on IBIAS_RAMP charges C_r, seven cap_mim_m3_1 plates of 25.9 um square, and a two-stage buffer in unity gain copies vcr onto the RAMP line. The slope is I_r / C_r, so the threshold becomes VREF (I_r / I_int) (C_int / C_r), a ratio of matched currents and matched capacitors. The line carries 36 pF of MIM capacitance to VSS, nine stacks of a cap_mim_m3_1 under a cap_mim_m3_2, so that the charge a crowd of comparators takes at its trip moves the line by about a millivolt, and a supply step reaches the line only through the buffer. The buffer's Miller capacitor (1.9 pF) and nulling resistor (a 260 um res_high_po_0p35) are sized for that load. The shared lines carry 210 fF each, twelve times Magic's 17.5 fF for a 0.4 um metal4 line between neighbours over one unit's 103.5 um.

While PD_RAMP is high, ramp_gen opens an NMOS switch between IBIAS_RAMP and its bias diodes, pulls VBPR to VDD, holds its output device's gate at VSS and keeps its reset switch on, so vcr sits at VRAMP_LO, no gate floats and RAMP is left to the pin. edge_seq drives PD_RAMP from EXT_RAMP, changes it only between conversions, and waits five idle cycles after it falls.

| Port | Direction | Level or range | Notes |
|---|---|---|---|
| VDD, VSS | supply | 1.6 to 1.95 V | |
| IBIAS0 to IBIAS11, IBIAS_RAMP | input | 1 uA drawn out of each pin | sinks of 1 Gohm or more; IBIAS_RAMP is opened in power-down |
| VRST, VREF, VRAMP_LO | input | 0.6, 0.4 and 0.15 V | |
| PIX_RST, SHUTTER, RAMP_START, INT_RST, FLAG_LATCH | input | CMOS, 0 to VDD | from edge_seq |
| PD | input | CMOS, 0 to VDD | from edge_seq; high powers the twelve units down |
| PD_RAMP | input | CMOS, 0 to VDD | from edge_seq; high powers ramp_gen down |
| PD_A0 to PD_A11, PD_B0 to PD_B11 | analog | 0.15 to 0.6 V | photodiodes |
| FLAG0 to FLAG11 | output | CMOS, 0 to VDD | |
| SIGN0 to SIGN11 | output | CMOS, 0 to VDD | each unit's SIGN |
| RAMP | output or input | 0.15 to 0.85 V | driven by ramp_gen, not clamped; from outside while PD_RAMP is high, about 36 pF |

The subcircuit's port order is VDD, VSS, IBIAS_RAMP, VRAMP_LO, RAMP_START, PD_RAMP, VRST, VREF, RAMP, PIX_RST, SHUTTER, INT_RST, FLAG_LATCH, PD, then IBIAS0 to IBIAS11, PD_A0 to PD_A11, PD_B0 to PD_B11, FLAG0 to FLAG11 and SIGN0 to SIGN11.

Every figure below was made by `signoff run signoff/edge_column.toml` in the fresh-clone run of `.ci/run` on commit 1af5566 on 8 cores, with the twelve units and ramp_gen simulated from their flat extractions, and the ramp_gen rows by `signoff run signoff/edge_blocks.toml` in the same run. Every row was met. The column's verdict was SIGNOFF OPEN, because its planted fault `line_cap_to_vdd` is not caught by supply_step_error (2.56 to 2.87 mV against the row's 3 mV) and stands on the pending list; edge_blocks, where the same fault fails ramp_supply_rejection, ended SIGNOFF PASS. Run folders are under build/signoff/edge_column and build/signoff/edge_blocks.

| Row | Limit | Minimum | Typical | Maximum | Source | Run folder |
|---|---|---|---|---|---|---|
| Wrong flags, twelve pairs, typical (column_flags_typ) | at most 0 pairs | | 0 (tt) | | extracted layout | spec/column_flags/tt |
| Wrong flags, twelve pairs, every corner, the second conversion after a wake (column_flags_corners) | at most 0 pairs | 0 | 0 (tt) | 0 | extracted layout | spec/column_flags/{corner} |
| Buffer phase margin, worst of RAMP 0.15, 0.4, 0.7 V (ramp_phase_margin) | at least 60 degrees | 72.3 (ss_cold) | 76.6 (tt) | 80.3 (fs_hot) | extracted layout | spec/ramp_loop/{corner} |
| Buffer gain margin, same levels (ramp_gain_margin) | at least 10 dB | 32.0 (ss_cold) | 32.6 (tt) | 33.2 (ff_hot) | extracted layout | spec/ramp_loop/{corner} |
| Threshold, A above B (project row threshold_centre_pos) | 57 to 63 mV | 59.78 mV (ss_cold) | 59.96 mV (tt) | 60.82 mV (fs_hot) | extracted layout | spec/column_threshold/{corner} |
| Threshold, B above A (project row threshold_centre_neg) | 57 to 63 mV | 59.93 mV (ss_cold) | 60.12 mV (tt) | 61.25 mV (fs_hot) | extracted layout | spec/column_threshold/{corner} |
| Threshold at VREF 0.2 V, A above B / B above A (project rows threshold_low_pos, _neg) | 27 to 33 mV | 29.91 mV (ss_cold) | 30.09 / 30.17 mV (tt) | 31.06 mV (fs_hot) | extracted layout | spec/column_threshold/{corner} |
| Threshold at VREF 0.6 V, A above B / B above A (project rows threshold_high_pos, _neg) | 85.5 to 94.5 mV | 89.49 mV (ss_cold) | 89.66 / 89.95 mV (tt) | 91.14 mV (fs_hot) | extracted layout | spec/column_threshold/{corner} |
| Pair error in a crowd (project row crowd_error) | at most 2 mV | 0.29 mV (ss_cold) | 0.35 mV (tt) | 0.44 mV (ff_hot) | extracted layout | spec/column_crowd/{corner} |
| Most transitions of a comparator in one ramp, crowd cases (project row crowd_transitions) | at most 1 | 1 | 1 (tt) | 1 | extracted layout | spec/column_crowd/{corner} |
| Pair width change from a 20 mV VDD step (project row supply_step_error) | at most 3 mV | 1.61 mV (ss_cold) | 1.68 mV (tt) | 1.79 mV (ff_hot) | extracted layout | spec/supply_step/{corner} |
| Wrong flags, twelve pairs, outside ramp then ramp_gen (project row outside_flags) | at most 0 pairs | 0 | 0 (tt) | 0 | extracted layout | spec/outside_ramp/{corner}_pair_{0 to 11} |
| SIGN wrong where FLAG is 1, column (project row column_signs) | at most 0 pairs | 0 | 0 (tt) | 0 | extracted layout | spec/column_flags/{corner} |
| SIGN wrong where FLAG is 1, outside ramp then ramp_gen (project row outside_signs) | at most 0 pairs | 0 | 0 (tt) | 0 | extracted layout | spec/outside_ramp/{corner}_pair_{0 to 11} |
| Column standby per unit, judged at tt (project row column_standby) | at most 10 nA | 1.41 nA (ss_cold) | 3.86 nA (tt) | 531 nA (ff_hot) | extracted layout | spec/column_flags/{corner} |
| Ramp loading on an outside ramp, (0.23, 0.2) beside dark against bright units (project row ramp_load) | at most 2 mV | | 0.41 mV (tt) | | extracted layout | spec/ramp_load/tt |
| Column power during conversion, per unit, judged at tt (project row column_power) | at most 45 uW | 20.00 uW (ss_cold) | 22.62 uW (tt) | 25.58 uW (ff_hot) | extracted layout | spec/column_flags/{corner} |
| Ramp INL, 0.2 to 0.6 V, of 8 us (project row ramp_inl) | at most 0.3 % | 0.039 % (ff_hot) | 0.041 % (tt) | 0.155 % (fs_hot) | extracted layout | spec/column_flags/{corner} |
| Last trip to FLAG_LATCH (project row latch_margin) | at least 0.5 us | 0.75 us (ss_cold) | 1.84 us (tt) | 2.88 us (ff_hot) | extracted layout | spec/column_flags/{corner} |
| ramp_gen standby, VDD and IBIAS_RAMP, PD_RAMP high (project row ramp_gen_standby) | at most 5 nA | 0.038 nA (ss_cold) | 0.046 nA (tt) | 0.063 nA (ff_hot) | extracted layout | edge_blocks spec/ramp_gen_standby/{corner} |
| ramp_gen ramp INL, alone on 1.7 pF (project row ramp_gen_inl) | at most 0.3 % | 0.021 % (ff_hot) | 0.052 % (tt) | 0.111 % (fs_hot) | extracted layout | edge_blocks spec/ramp_gen_ramp/{corner} |
| ramp_gen supply to RAMP, worst over 1 kHz to 100 MHz (project row ramp_supply_rejection) | at most -20 dB | -33.8 dB (ss_cold) | -32.8 dB (tt) | -31.4 dB (ff_hot) | extracted layout | edge_blocks spec/ramp_gen_psrr/{corner} |

The earlier line of PMOS gate on VDD gave +1.0 dB at tt on the same bench. ramp_gen's current is back within 0.1 % 6.1 to 6.6 us after PD_RAMP falls, inside the sequencer's 11 us.

The ramp's slope in the pairs' windows lies between 49.2 and 50.2 mV/us at tt, 43.8 and 44.8 at ss_cold, 55.6 and 56.7 at ff_hot and 49.7 and 50.7 at fs_hot; the threshold does not follow it. column_threshold runs ramp_gen with one unit and the other eleven units' RAMP input capacitance (1.65 pF) and the line's wire (210 fF), one run a step, at 0.9 and 1.1 times 0.15 VREF for each polarity (Modes). The same run caught the planted fault of the buffer's Miller capacitor left out of schematic and layout (ramp_phase_margin, 6.9 to 7.8 degrees at the four corners).

| Corner | Unit, bench ramp at 50 mV/us | Column, its own ramp |
|---|---|---|
| tt | 59.93 / 59.90 mV | 59.96 / 60.12 mV |
| ss_cold | 66.67 / 66.64 mV | 59.78 / 59.93 mV |
| ff_hot | 53.93 / 53.92 mV | 60.51 / 60.66 mV |
| fs_hot | 60.99 / 60.89 mV | 60.82 / 61.25 mV |

The thresholds are A above B / B above A, on the extraction. The unit's come from the model bench's search (spec/model/{corner} of the unit's run) and the column's from column_threshold. The ratio removes the MIM corner (12.7 mV of spread on the unit), and what remains on the column (1.5 mV) is the part of the unit's threshold that does not follow C: the integrator's pedestal, the edge comparator's offset and the comparators' delays.

column_crowd is four one-column decks, each on its own ramp_gen, read together. The pair (0.43, 0.37) sits beside ten units at 0.37 V and beside ten at 0.425 V, the pair (0.432, 0.368) beside ten units at 0.37 V, and the pair (0.262, 0.198) beside ten units at 0.2 V, each against the same pair in a column of dark units. In every case and at every corner each comparator switched once in its ramp. The pair's error is largest beside the units at 0.425 V, where its A side crosses 100 ns after the crowd, with 0.35 mV at tt, 0.29 mV at ss_cold, 0.44 mV at ff_hot and 0.37 mV at fs_hot. The line dips at the crowd's trip by 0.83, 0.67, 0.99 and 0.73 mV at tt, ss_cold, ff_hot and fs_hot against the dark column's line (0.70, 0.57, 0.77 and 0.45 mV for the bright crowd near 0.2 V).

supply_step steps VDD up by 20 mV in 10 ns just after the first trip of the pair (0.29, 0.2), in the middle of its pulse and 100 ns before its second trip, each against the same pair without the step. Both held nodes rise by 2.4 to 2.7 mV and stay there, which is the unit's own share of the step, while the ramp rises by about 1.1 mV and stays there, through the bench bias sink's 1 pF on IBIAS_RAMP. The pair widens by 1.1 to 1.8 mV.

outside_ramp runs each pair of the flags bench on one unit and ramp_gen's line, the bench ramp driving RAMP through 1 kohm in the first conversion with EXT_RAMP high. EXT_RAMP falls in that conversion's cycle 18, the bench ramp lets go of the line, PD_RAMP falls at the next boundary, and the second conversion runs on ramp_gen five cycles later. Both conversions decide every pair right at every corner. While ramp_gen wakes, RAMP rises to about 0.24 V 2.4 to 3.7 us after PD_RAMP falls, inside the idle cycles, and is within 2 mV of its start level by ramp start. IBIAS_RAMP is drawn by a wide-swing cascode mirror, whose devices keep 0.13 V or more of V_DS beyond saturation with ramp_gen running.

## Modes

### Power-down and wake

While PD is high, an NMOS switch (1/0.5 um) opens between the IBIAS pin and the unit's bias line vbp, and a PMOS (0.42/0.5 um) pulls vbp to VDD, so every PMOS current source of the unit is off and the outside sink draws nothing through the pin. The switch is an NMOS because the pin sits as low as 0.39 V at ss_cold. Clamps hold every node that drives a gate at a rail: in each pixel comparator an NMOS pulls the first and second stages' outputs to VSS, so PWM is high and X is low, and in the edge comparator an NMOS pulls out1 to VSS and a PMOS pulls out2 to VDD, so DEC is 0. The integrator is held by INT_RST, which the sequencer keeps high while asleep. FLAG_LATCH stays low, so FLAG and SIGN hold their values. ramp_gen's PD_RAMP works the same way on IBIAS_RAMP (Column).

The standby bench runs one unit asleep from power-up, through a reset, and then wakes it for one conversion of the pair (0.29, 0.2). column_flags puts the whole column to sleep between its two conversions. Both draw every bias pin with a wide-swing cascode mirror, since an ideal sink would drive an open pin far below VSS. Standby is the current from VDD and from every bias pin, summed, from 6 us after PD rises in the standby bench and from 2 us after it in column_flags, where it still includes some settling.

| Corner | Unit (standby bench) | Column per unit, ramp_gen included (column_flags) | ramp_gen alone (ramp_gen_standby) |
|---|---|---|---|
| tt | 2.97 nA | 3.86 nA | 0.046 nA |
| ss_cold | 0.46 nA | 1.41 nA | 0.038 nA |
| ff_hot | 530 nA | 531 nA | 0.063 nA |
| fs_hot | 125 nA | 126 nA | 0.047 nA |

The rows standby and column_standby hold 10 nA at tt. At 85 C the leakage of minimum-length devices takes over: with both PWM high, the XOR's input inverters hold their two 2.5/0.15 um PMOS devices a side off against VDD, and at ff_hot they leak about 110 nA each, most of the 530 nA (device currents of a copy of the standby deck at 8 us). Clamping PWM low in place of high would put the inverters' 0.42 um NMOS devices in their place. The bias pins carry under 0.07 nA in all at every corner.

After PD falls, the bias line is back within 1 mV of its level at ramp start after 2.03 us at tt, 2.33 us at ss_cold, 1.74 us at ff_hot and 2.04 us at fs_hot (the unit's pin in the standby bench, and the same within 0.02 us on unit 0 of column_flags). ramp_gen's VBPR takes 4.56 to 5.20 us. The ramp starts 11 us after PD falls. As a unit wakes, both comparator outputs fall together for 70 to 260 ns, 60 to 670 ns after PD falls, while their stages find their bias again (standby bench, four corners). INT_RST holds the integrator and FLAG_LATCH is low, so no flag changes, but the SIGN flop may take a new value then, and SIGN is only read where FLAG is 1. The first conversion after a wake decides the standby bench's pair and column_flags' twelve pairs right, FLAG and SIGN, at every corner. The cascode sinks keep 0.129 V or more of V_DS beyond saturation at every corner.

The energy of one conversion with its wake, per unit on the column (column_flags, supply current from PD's fall to cycle 0 and over the conversion that follows):

| Corner | Wake (5 us) | Conversion (20 us) | Both |
|---|---|---|---|
| tt | 106 pJ | 452 pJ | 558 pJ |
| ss_cold | 81 pJ | 400 pJ | 481 pJ |
| ff_hot | 138 pJ | 512 pJ | 649 pJ |
| fs_hot | 98 pJ | 413 pJ | 511 pJ |

A 64 by 64 array with a unit for each horizontal pair (4,032 units) at 30 frames a second then draws about 68 uW for its conversions and 28 uW asleep at tt, 96 uW in all, where the same units always on would draw 91 mW.

### Signed edge

SIGN tells which pixel is brighter. A kit flop (sky130_fd_sc_hd__dfxtp_1), clocked through a kit inverter, samples pwm_a as pwm_b falls, which is B's trip or B falling below the ramp's start level during exposure. A kit latch passes the flop's output to SIGN while FLAG_LATCH is high and holds it after, as FLAG is held. SIGN is 1 where A's held level is above B's, which makes B the brighter pixel, since light discharges a sense node. Wherever FLAG is 1 the two trips are 1.2 us or more apart, so pwm_a is steady at B's trip whichever pixel trips first, and a pixel clipped during exposure still gives the right sign. SIGN is defined only where FLAG is 1. The flop has no reset, so SIGN after reset is whatever it held until the first conversion.

The flags, column_flags and outside_ramp benches print SIGN for every pair, and the rows flag_signs, column_signs and outside_signs count the flagged pairs whose SIGN is wrong: none at any corner.

### Programmable threshold

On the column the threshold is 0.15 VREF, so VREF from 0.2 to 0.6 V sets 30 to 90 mV. The edge comparator's input pair must then decide with V_int near 0.2 V, where its tail and drains sit low. Its load is a low-threshold NMOS mirror (nfet_01v8_lvt, 28/0.8 um, W/L 35, four fingers a side in A B B A order) with a second stage of twice its width, so the pair keeps its V_SD at every setting.

| Corner | VREF 0.2 V | VREF 0.4 V | VREF 0.6 V |
|---|---|---|---|
| tt | 30.09 / 30.17 mV | 59.96 / 60.12 mV | 89.66 / 89.95 mV |
| ss_cold | 29.91 / 29.97 mV | 59.78 / 59.93 mV | 89.49 / 89.76 mV |
| ff_hot | 30.58 / 30.67 mV | 60.51 / 60.66 mV | 90.25 / 90.50 mV |
| fs_hot | 30.87 / 31.06 mV | 60.82 / 61.25 mV | 90.38 / 91.14 mV |

The thresholds are A above B / B above A, on the extracted column with its own ramp (column_threshold, spec/column_threshold/{corner} of the column's run). The rows hold 30 +- 3 mV, 60 +- 3 mV and 90 +- 4.5 mV for each polarity at every corner.

column_threshold runs ramp_gen with one unit and the rest of the line's load at each VREF, at differences of 0.9 and 1.1 times 0.15 VREF for each polarity, over common modes of 0.25 to 0.53 V. The flags bracket the threshold, and V_int of the two runs, interpolated to VREF, places it. The model's own threshold, with the extracted unit's parameters and the bench ramp at 50 mV/us, is 29.14, 58.51 and 87.87 mV at VREF 0.2, 0.4 and 0.6 V at tt (A above B), in proportion to VREF within 0.2 mV, where the extracted unit gives 59.93 mV at 0.4 V.

| VREF | Pair V_SD at the trip, tt | ss_cold | ff_hot | fs_hot |
|---|---|---|---|---|
| 0.2 V | 0.322 V | 0.424 V | 0.214 V | 0.116 V |
| 0.4 V | 0.520 V | 0.622 V | 0.410 V | 0.300 V |
| 0.6 V | 0.718 V | 0.820 V | 0.608 V | 0.497 V |

The pair's V_SD comes from ecomp_dc on the extracted edge comparator (row edge_pair_headroom, at least 0.1 V at VREF 0.2 V). With the earlier load (nfet_01v8, 2/4 um) it was 72, 169, 34 and 22 mV at VREF 0.2 V.

![Threshold against VREF](threshold_vref.png)

The threshold of each polarity at the four corners against VREF on the extracted column (column_threshold in the column's run), with the rows' bounds as bars, the line 0.15 VREF, and the model's threshold with the bench ramp at tt (dashed, model bench in the unit's run).

## Model

The real-number model edge_unit_model follows the unit's equations. A comparator's output falls once the ramp has passed its held level plus its offset, after a delay that depends on the level; the XOR is high between the two trips with its own width error; V_int is the pedestal plus the gain times the XOR width, held at the source's compliance; the edge comparator decides V_int against VREF plus its offset; and the latch keeps the decision while FLAG_LATCH is low. A pixel below the ramp start has tripped before the ramp runs, so a difference is clipped there and never inverted.

The model bench takes every parameter from one run of the extracted unit at the same corner (nine conversions, with both comparators and the integrator switching on the shared bias line). It then searches the threshold of each polarity in the model by bisection, and on the extracted unit with one-unit runs at stepped differences about 0.4 V, two at a time (a first round of six 0.71 mV steps a polarity about the model's threshold, which brackets it whenever the model is within 1.8 mV; otherwise a coarse round of 5 mV steps and a fine round of 0.71 mV steps inside its bracket). The unit's threshold is the middle of its last clear and first flagged pair, within +-0.36 mV.

| Parameter | tt | ss_cold | ff_hot | fs_hot |
|---|---|---|---|---|
| Comparator A delay at 0.2 / 0.4 / 0.6 V (ns) | 24.2 / 72.1 / 109.7 | 48.5 / 86.5 / 117.0 | -12.4 / 53.2 / 102.2 | -49.9 / 74.2 / 123.7 |
| Comparator B delay at 0.2 / 0.4 / 0.6 V (ns) | 24.5 / 72.4 / 110.4 | 48.6 / 86.8 / 117.6 | -12.3 / 53.3 / 102.2 | -50.5 / 75.2 / 124.9 |
| XOR width error (ns) | -1.10 | -2.40 | -1.93 | -1.15 |
| Integrator gain (V/us) | 0.337 | 0.296 | 0.383 | 0.336 |
| Integrator pedestal (mV) | -5.8 | 2.0 | -14.0 | -13.1 |
| Integrator compliance (V) | 1.13 | 0.89 | 1.33 | 0.95 |
| Edge comparator offset (mV) | -7.77 | -8.68 | -7.32 | -0.23 |
| Reset pedestal of a dark pixel (mV) | 1.20 | 0.87 | 1.54 | 0.95 |
| Model threshold, A above B / B above A (mV) | 58.51 / 58.48 | 65.24 / 65.21 | 52.51 / 52.50 | 60.28 / 60.18 |
| Extracted unit threshold (mV) | 59.93 / 59.90 | 66.67 / 66.64 | 53.93 / 53.92 | 60.99 / 60.89 |

A negative delay is a trip ahead of the ramp's crossing, because the comparator's systematic offset at the bottom of the window reaches a few millivolts at ff_hot and fs_hot. The model lowers its trip level by the ramp's travel in that time. The delays include that offset at 50 mV/us, and only their difference across a pair moves a threshold. The model sits 1.4 mV below the extracted unit at tt, ss_cold and ff_hot and 0.7 mV at fs_hot, where before the modes it agreed within 0.01 mV at three corners. The unit's search steps are 0.71 mV, so the unit's threshold is known within +-0.36 mV, and the cause of the rest was not isolated. The edge comparator's offset as the parameter run reads it moved from +4.3 mV to -7.8 mV at tt with its new load (ecomp_dc, on the block alone, gives -0.12 mV).

The synthetic image (model/synthetic_image.py, fixed seed) is a 64 by 64 scene with a sky gradient, ground, a lit wall with a window and a door, a bright disc, a shadow whose edge ramps over five pixels, and 4 mV of pixel texture. Each of its 4,032 horizontal pairs is decided by its own model unit, with offsets drawn with a fixed seed from the mismatch that the mc bench measured on the extraction at ss_cold before the modes (3.44 mV a comparator, 2.81 % of integrator gain, 3.92 mV at the edge comparator, typed into model/model_bench.py). The present mc run gives 3.88 mV a comparator, 2.66 % and 5.11 mV, and the model bench has not been moved to them. A pair counts as correct when its flag equals |V_A - V_B| > 60 mV. Of the pairs, 33 lie within 10 mV of 60 mV. The score is lowest at ff_hot (99.68 %), where the threshold sits at 54 mV.

## Plots

The PNGs are generated by doc/plots.py (`make datasheet`) from the run folders of `signoff run signoff/edge_unit.toml`, `signoff run signoff/edge_column.toml` and `signoff run signoff/edge_blocks.toml`, and each comes from the extracted layout. The ones in this folder are those that the fresh-clone CI run on commit 1af5566 wrote, byte for byte.

![Pulse width against held pixel voltage at 1.6 V](pulse_width_inl.png)

The pulse width of the nine chains of the inl bench against their held voltages at each corner and 1.6 V, with the residual against each corner's best-fit line below. The worst INL is 0.434 % at fs_hot, where the held device has the least headroom at the bottom of the range. Run folders spec/inl/{corner}_vdd_1.6.

![Flag probability against pair difference](threshold_scurve.png)

The share of the 40 mismatch samples at ss_cold whose threshold lies below each pair difference, for both polarities, with a Gaussian of each polarity's mean and sigma. The thresholds sit at 66.6 mV (A above B) and 63.8 mV (B above A) rather than at 60 mV, because C_int is high at ss_cold, and every sample decides the pairs at +-30 and +-90 mV. Run folders spec/mc/ss_cold_sample_1 to 40.

![Histogram of the edge threshold](threshold_histogram.png)

The same 40 thresholds of each polarity in 2 mV bins. They span 52.4 to 81.6 mV.

![Supply current over one conversion at tt](supply_current.png)

The current drawn from VDD over the second conversion at tt (21.5 to 41.5 us), with the sequencer's phases. It includes the 1 uA bias, while the sequencer's buffers and the flag load run from a separate bench supply. The mean is 12.20 uA, which gives the power row's 21.96 uW at 1.8 V. The bench pair is 0.49 and 0.40 V, so the comparators trip at 11.0 and 12.8 us, and the current falls from 13.1 uA before the first trip to 10.0 uA after the second. The last spike comes at the end of the latch phase (18.0 us). Run folder spec/power/tt.

![Threshold at the four corners](threshold_corners.png)

The threshold of each polarity at the four corners, for the unit with the bench's ramp (model bench's search, unit run) and for the column with its own ramp (column_threshold, column run), with the project rows' band of 57 to 63 mV.

![Crowd on the column's ramp](column_crowd.png)

The RAMP line, one crowd comparator's output (a unit at 0.37 V) and the (0.432, 0.368) pair's pwm_b and X through the crowd's trip at ss_cold and ff_hot, from the column_crowd records of the column run (low.dat in spec/column_crowd/ss_cold and ff_hot). RAMP is drawn as its departure from the straight line through its first 200 ns. The line dips as the crowd's outputs fall, by 0.6 mV at ss_cold and 0.9 mV at ff_hot, and climbs back over about 200 ns. It then settles 0.2 to 0.5 mV above its earlier line, because the twenty tripped comparators no longer load it and the buffer's lag shrinks. The pair's B side has fallen 40 ns before the crowd and stays low through the dip, and X rises once, so the comparator that trips with 2 mV of overdrive is not turned back.

![Layout of the edge unit](edge_unit_layout.png)

The drawn unit, 90.6 by 103.5 um, rendered from the GDS by layout/render_png.py (`make layout-png`).

![Supply to RAMP](supply_rejection.png)

Supply to RAMP of ramp_gen alone from 1 kHz to 100 MHz at tt, RAMP_START low and 1.7 pF of line beside it, from the ramp_gen_psrr bench on the extracted ramp_gen. The dashed curve is the earlier generator, whose line capacitance was 33 pF of PMOS gate on VDD (the same bench on commit 80834be, kept in doc/ramp_gen_psrr_before.dat): above the buffer's bandwidth the line followed VDD, at -5.7 dB at 1 MHz and up to +1.0 dB near 5 MHz. With the line capacitance on VSS the gain peaks at -32.8 dB near 1.3 MHz, where VBPR's decoupling lets the output source follow VDD less well, and falls above it.

![Layout of ramp_gen](ramp_gen_layout.png)

ramp_gen, 89.2 by 250.1 um: the seven C_r plates and the Miller capacitor in three columns, with the bias decoupling under the C_r plates, and above them the line array of nine stacked MIM pairs behind a VSS shield. Below the plates lie the device row (bias diodes with the ramp source between them, the buffer's tail and output source), the common-centroid input pair with its dummies, the mirror, the output NMOS, the nulling resistor, at the left the reset switch with its NAND, and at the right the power-down switches.

## Changes from the 0.35 um original

The technique is the PWM pixel with XOR subtraction from Design of computational CMOS image sensors, chapter 5. That design ran at 3.3 V with minimum-size devices and reported a 33 mV comparator offset, over half of our 60 mV threshold on its own. We carried it to 1.8 V devices and sized it for matching within 1.6 V of supply. Figures of earlier cuts below come from the schematic runs kept in the Design review of the edge unit and in the failure notes, and figures of the present unit come from the extracted runs above unless marked.

- **Headroom at 1.6 V.** The pixel window (0.2 to 0.6 V) must fit under a 1.6 V supply at both ends, and the two ends are worst at opposite corners. The input pair's n-well is tied to VDD, so body effect lifts the tail at the bottom of the range. With the well tied to the tail the held device kept only 0.023 V of V_SD at 0.2 V input at ff_hot. At 1.6 V the held device now keeps 0.205 V at fs_hot (0.15 V needed), and the tail source keeps 0.290 V at 0.65 V input at ss_cold (vsd_held_0p2 and vsd_tail_0p65 in spec/inl/fs_hot_vdd_1.6 and spec/inl/ss_cold_vdd_1.6).
- **Input pair of pfet_01v8_lvt, 26 um2 a device.** The pair is W 26 um, L 1 um, which gives about 3.0 mV sigma for the pair from the kit's matching constants. A short pair of the same area (W 52 um, L 0.5 um) needed less V_SG, which lowered the tail and lost the bottom of the range.
- **Low-threshold NMOS mirror load in weak inversion.** The load is nfet_01v8_lvt, 36/1.2 um (W/L 30). Its input-referred term is multiplied by gm_n / gm_p, which is above one (1.26 at tt, 1.38 at ss_cold), so the load needs area as well as the pair. The standard-threshold load left 0.099 V of headroom at fs_hot and an INL of 0.88 %. The common-source stage is also low-threshold (W/L 80), so the first stage sits at the mirror voltage when it trips, and without that the INL at fs_hot reached 3.6 %.
- **Offset budget.** The comparator offset sigma is 3.40 to 3.49 mV over the four corners from the kit's constants (px_comp_offset bench, schematic). On the extracted unit the threshold sigma is 6.30 and 5.37 mV at ss_cold, within the 10 mV row. The A-above-B figure misses the 6 mV stretch row: it was 5.64 mV before the modes, and the edge comparator's offset sigma has grown from 3.29 to 5.11 mV with its low-threshold load.
- **Shutter and anti-blooming switches.** Without a shutter, steady light keeps discharging a pixel during the ramp and makes false edges. A shutter switch separates the photodiode from the held node from ramp start, and an anti-blooming switch holds the photodiode at VRST meanwhile. Every transistor bench keeps the light on through the ramp, and the held node moves by at most 1.06 mV before its trip in the flags bench (1.07 mV printed by the inl bench at ff_hot and 1.6 V).
- **MIM hold capacitor.** With only the comparator gate on the sense node, the shutter's charge step depended on the pixel level (15 mV dark against 29 mV near 0.25 V at tt), a gain error of about 4 % that moves the threshold by 2 to 3 mV. A 0.24 pF cap_mim_m3_2 on each sense node brings the step down to 2.6 and 5.4 mV at tt (schematic).
- **Steered integrator current with a dump node.** The 0.5 uA source is steered by the XOR and its complement between C_int and a dump node held by a diode load, so little charge is shared at switching and no feedback amplifier is needed. C_int is a cap_mim_m3_1 plate of 26.2 um square, 1.46 pF in all at vint with the edge comparator's gate and the wiring, which puts the extracted threshold at tt on 60 mV with the bench ramp.
- **Bias decoupling.** Every comparator trip kicked the shared bias line, and the integrator current fell by about 1.7 % for a microsecond, roughly 1 mV of threshold error. The pixel comparators' second-stage sources are now two 1/1 um devices in place of 64 um2 of gate on the line, and two 10/10 um PMOS gates decouple it to VDD. In the layout a ground track separates the bias track from comparator B's output. The step after a trip is 0.31 to 0.40 mV on the extraction at the four corners, read on the bias line itself behind the power-down switch (bias_kick bench, row bias_step of `signoff run signoff/edge_unit_drawn.toml`).
- **Drawn and extracted.** The unit is drawn in Magic Tcl (9,378 um2, with its power-down switches, clamps and SIGN flop and latch), and every row above simulates its flat extraction. DRC and LVS of the unit are checks of `signoff run signoff/edge_unit_drawn.toml`, which passes both.
- **Own ramp generator.** The original shared an outside ramp. The column here carries a replica of the integrator that makes its own ramp, so the threshold is set by ratios and holds 59.8 to 61.3 mV over the four corners, where the unit with a fixed 50 mV/us ramp moves from 53.9 to 66.7 mV with the MIM capacitance.
- **Modes.** The original had none. The unit here powers down to a few nanoamps at tt, tells which pixel is brighter, and takes its threshold from VREF (Modes).
