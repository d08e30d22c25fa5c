# rumpulse-edge datasheet

rumpulse-edge flags an edge between two neighbouring pixels on SKY130 (1.8 V devices, 1.6 to 1.95 V, -20 to 85 C). Each pixel's held sense voltage is compared with a shared ramp (0.15 to 0.65 V at 50 mV/us), so its comparator gives a pulse whose width follows the voltage. An XOR gate leaves a pulse as long as the difference of the two, which gates 0.5 uA into 1.5 pF of MIM capacitance. An edge comparator holds the result against VREF (0.4 V), and the pair is flagged when the two pixels differ by more than 60 mV. A kit latch keeps the answer on FLAG, and the sequencer edge_seq runs one conversion every 20 cycles of a 1 MHz clock.

## Ports

| Port | Direction | Level or range | Notes |
|---|---|---|---|
| VDD, VSS | supply | 1.6 to 1.95 V | |
| IBIAS | input | 1 uA drawn out of the pin, about VDD - 1.1 V | the sink must have 1 Gohm or more of its own impedance |
| VRST | input | 0.6 V | sense-node reset level |
| VREF | input | 0.4 V | edge comparator reference |
| RAMP | input | 0.15 to 0.65 V at 50 mV/us | shared by a column |
| PIX_RST, SHUTTER, INT_RST, FLAG_LATCH | input | CMOS, 0 to VDD | from edge_seq |
| PD_A, PD_B | analog | 0.15 to 0.6 V | photodiodes, about 10 fF each |
| FLAG | output | CMOS, 0 to VDD | Q of the kit latch |

The sequencer edge_seq has CLK (1 MHz) and an active-low asynchronous RST_N, and drives PIX_RST, SHUTTER, RAMP_START (to the ramp generator), INT_RST and FLAG_LATCH.

| Cycles | PIX_RST | SHUTTER | RAMP_START | INT_RST | FLAG_LATCH |
|---|---|---|---|---|---|
| 0 to 1 | 1 | 1 | 0 | 1 | 0 |
| 2 to 5 | 0 | 1 | 0 | 1 | 0 |
| 6 to 16 | 0 | 0 | 1 | 0 | 0 |
| 17 | 0 | 0 | 1 | 0 | 1 |
| 18 to 19 | 0 | 0 | 0 | 1 | 0 |
| RST_N low | 1 | 1 | 0 | 1 | 1 |

The reset levels are forced at once while RST_N is low, with or without a clock, so FLAG is written 0 before the first conversion. RST_N must stay low over one rising clock edge so that the counter starts from a known state, and the first rising edge after its release starts cycle 0.

## Results

Every figure below was made by one `signoff run signoff/edge_unit.toml` of this revision on 8 cores (14.4 minutes, verdict SIGNOFF PASS), and the last column gives its run folder under build/signoff/edge_unit. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.6 V, -20 C, capacitors high), ff_hot (ff, 1.95 V, 85 C, capacitors low) and fs_hot (fs, 1.6 V, 85 C). The mismatch rows use 40 samples at ss_cold. Minimum and maximum are taken over the corners that the row's bench ran, and the corner of each figure is given in parentheses.

| Row | Limit | Minimum | Typical | Maximum | Source | Run folder |
|---|---|---|---|---|---|---|
| Wrong flags, twelve pairs, 1.8 V, 27 C, typical (flags_typ) | at most 0 pairs | | 0 (tt) | | extracted layout | spec/flags/tt |
| Wrong flags, twelve pairs, every corner (flags_corners) | at most 0 pairs | 0 | 0 (tt) | 0 | extracted layout | spec/flags/{tt, ss_cold, ff_hot, fs_hot} |
| Pulse-width INL, 0.2 to 0.6 V, at 1.6 V (pulse_inl) | at most 1 % | 0.074 % (ss_cold) | 0.096 % (tt) | 0.454 % (fs_hot) | extracted layout | spec/inl/{corner}_vdd_1.6 |
| Threshold sigma, A above B (threshold_sigma_pos) | at most 10 mV | | | 5.30 mV (ss_cold) | extracted layout | spec/mc/ss_cold_sample_1 to 40 |
| Threshold sigma, B above A (threshold_sigma_neg) | at most 10 mV | | | 5.22 mV (ss_cold) | extracted layout | spec/mc/ss_cold_sample_1 to 40 |
| Instances deciding +-30 and +-90 mV (decisions_mc) | at least 38 of 40 | 40 of 40 (ss_cold) | | | extracted layout | spec/mc/ss_cold_sample_1 to 40 |
| Power during conversion (power), judged at tt | at most 45 uW | 19.16 uW (ss_cold) | 21.97 uW (tt) | 25.19 uW (ff_hot) | extracted layout | spec/power/{corner} |
| Model threshold against the transistors, worse polarity (model_agreement) | at most 4 mV | 0.007 mV (fs_hot) | 0.72 mV (tt) | 0.72 mV (ff_hot) | model against extracted layout | spec/model/{corner} |
| Sequencer bench and reset test (logic_bench) | at most 0 failures | | 0 of 29,748 checks | | model and RTL in Icarus | spec/logic/tt |
| Sequencer setup slack, 5 % derate (flow_setup_slack) | at least 0 ns | 597.0 ns (slow) | | 598.8 ns (fast) | routed sequencer, OpenROAD | spec/flow/tt |
| Sequencer hold slack, 5 % derate (flow_hold_slack) | at least 0 ns | 0.235 ns (fast) | | 0.830 ns (slow) | routed sequencer, OpenROAD | spec/flow/tt |
| Sequencer route violations (flow_route_violations) | at most 0 | | 0 | | routed sequencer, OpenROAD | spec/flow/tt |
| Threshold sigma, A above B, stretch | at most 6 mV | | | 5.30 mV (ss_cold) | extracted layout | spec/mc/ss_cold_sample_1 to 40 |
| Threshold sigma, B above A, stretch | at most 6 mV | | | 5.22 mV (ss_cold) | extracted layout | spec/mc/ss_cold_sample_1 to 40 |
| Model edges right on a 64 by 64 image, stretch (image_accuracy) | at least 98 % | 99.38 % (ss_cold) | 99.75 % (tt) | 99.78 % (fs_hot) | model, parameters from the extracted layout | spec/model/{corner} |
| Ramp loading, (0.23, 0.2) pair beside dark against bright units (project row ramp_load) | at most 2 mV | | 0.24 mV (tt) | | extracted layout | spec/ramp_load/tt |
| FLAG before the first strobe (project row flag_reset) | within 0.1 of VDD | 1.9e-9 of VDD (ss_cold) | 2.6e-9 of VDD (tt) | 4.8e-8 of VDD (ff_hot) | extracted layout | spec/power/{corner} |
| Held-node movement before its trip, light on (project row hold_move) | at most 3 mV | 0.79 mV (ss_cold) | 0.91 mV (tt) | 1.03 mV (ff_hot) | extracted layout | spec/inl/{corner} |
| Threshold from V_int of a 90 mV pair, scaled (project row threshold_estimate) | 40 to 80 mV | 57.4 mV (ff_hot) | 63.7 mV (tt) | 70.4 mV (ss_cold) | extracted layout | spec/power/{corner} |

The same run caught the configuration's three planted faults: the edge comparator's inputs swapped (flag_reset, FLAG at the rail in reset), C_int drawn at half its size (threshold_estimate, 29.8 mV at ff_hot and out of range at two corners), and FLAG_LATCH one cycle early in the sequencer (logic_bench, 213 failures).

The netlist column of signoff's values.csv, and its table, call the transistor rows "schematic", and the model, logic and flow rows "configured". The run folders hold the extraction: each cells.spice begins with the lines `* The cells of bench ...` and `* edge_unit, extracted by Magic`, and its edge_unit subcircuit contains the drawn devices with 302 extracted capacitors and no resistors, because the extraction keeps wiring capacitance and no wire resistance. The sequencer's buffers (sky130_fd_sc_hd__buf_4) and the flag load (sky130_fd_sc_hd__buf_1) are kit cells simulated from their SPICE netlists, with no layout extracted. The drawn checks (DRC, LVS, the bias_step row and the layout fault) belong to `signoff run signoff/edge_unit_drawn.toml`, and the five blocks' own rows to `signoff run signoff/edge_blocks.toml`, which are not part of this table.

## Model

The real-number model edge_unit_model follows the unit's equations. A comparator's output falls once the ramp has passed its held level plus its offset, after a delay that depends on the level; the XOR is high between the two trips with its own width error; V_int is the pedestal plus the gain times the XOR width, held at the source's compliance; the edge comparator decides V_int against VREF plus its offset; and the latch keeps the decision while FLAG_LATCH is low. A pixel below the ramp start has tripped before the ramp runs, so a difference is clipped there and never inverted.

The model bench takes every parameter from one run of the extracted unit at the same corner (nine conversions, with both comparators and the integrator switching on the shared bias line). It then searches the threshold of each polarity in the model by bisection, and on the extracted unit with columns of twelve units at stepped differences about 0.4 V (a coarse run of 5 mV steps and a fine run of 0.7 mV steps). The unit's threshold is the middle of its last clear and first flagged pair, within +-0.36 mV.

| Parameter | tt | ss_cold | ff_hot | fs_hot |
|---|---|---|---|---|
| Comparator A delay at 0.2 / 0.4 / 0.6 V (ns) | 19.1 / 69.1 / 106.3 | 43.7 / 83.5 / 111.8 | -14.9 / 49.0 / 97.5 | -54.6 / 71.3 / 119.5 |
| Comparator B delay at 0.2 / 0.4 / 0.6 V (ns) | 19.0 / 69.0 / 106.3 | 43.8 / 83.7 / 112.1 | -14.8 / 49.3 / 97.6 | -54.8 / 72.2 / 119.6 |
| XOR width error (ns) | 0.52 | -1.78 | -1.51 | 0.82 |
| Integrator gain (V/us) | 0.316 | 0.279 | 0.355 | 0.311 |
| Integrator pedestal (mV) | -12.1 | 2.2 | -22.2 | -16.0 |
| Integrator compliance (V) | 1.12 | 0.88 | 1.33 | 0.95 |
| Edge comparator offset (mV) | 4.48 | 1.64 | 4.49 | 1.64 |
| Reset pedestal of a dark pixel (mV) | 1.20 | 0.87 | 1.54 | 0.95 |
| Model threshold, A above B / B above A (mV) | 65.22 / 65.23 | 71.11 / 71.09 | 59.34 / 59.31 | 65.81 / 65.72 |
| Extracted unit threshold (mV) | 64.50 / 64.51 | 70.39 / 70.37 | 58.61 / 58.59 | 65.80 / 65.72 |

A negative delay is a trip ahead of the ramp's crossing, because the comparator's systematic offset at the bottom of the window reaches a few millivolts at ff_hot and fs_hot. The model lowers its trip level by the ramp's travel in that time. The delays include that offset at 50 mV/us, and only their difference across a pair moves a threshold.

The synthetic image (model/synthetic_image.py, fixed seed) is a 64 by 64 scene with a sky gradient, ground, a lit wall with a window and a door, a bright disc, a shadow whose edge ramps over five pixels, and 4 mV of pixel texture. Each of its 4,032 horizontal pairs is decided by its own model unit, with offsets drawn with a fixed seed from the mismatch that the mc bench measured on the extraction at ss_cold (3.44 mV a comparator, 2.81 % of integrator gain, 3.92 mV at the edge comparator). A pair counts as correct when its flag equals |V_A - V_B| > 60 mV. Of the pairs, 33 lie within 10 mV of 60 mV, and at ss_cold the threshold itself sits at 70 mV, which gives the lowest score.

## Plots

The PNGs are generated by doc/plots.py (`make datasheet`) from the run folder, and each comes from the extracted layout.

![Pulse width against held pixel voltage at 1.6 V](pulse_width_inl.png)

The pulse width of the nine chains of the inl bench against their held voltages at each corner and 1.6 V, with the residual against each corner's best-fit line below. The worst INL is 0.454 % at fs_hot, where the held device has the least headroom at the bottom of the range. Run folders spec/inl/{corner}_vdd_1.6.

![Flag probability against pair difference](threshold_scurve.png)

The share of the 40 mismatch samples at ss_cold whose threshold lies below each pair difference, for both polarities, with a Gaussian of each polarity's mean and sigma. The thresholds sit at 71.1 mV (A above B) and 71.8 mV (B above A) rather than at 60 mV, because C_int is high at ss_cold, and every sample decides the pairs at +-30 and +-90 mV. Run folders spec/mc/ss_cold_sample_1 to 40.

![Histogram of the edge threshold](threshold_histogram.png)

The same 40 thresholds of each polarity in 2 mV bins. They span 56.2 to 81.4 mV.

![Supply current over one conversion at tt](supply_current.png)

The current drawn from VDD over the second conversion at tt (21.5 to 41.5 us), with the sequencer's phases. It includes the 1 uA bias, while the sequencer's buffers and the flag load run from a separate bench supply. The mean is 12.20 uA, which gives the power row's 21.97 uW at 1.8 V. The bench pair is 0.49 and 0.40 V, so the comparators trip at 11.0 and 12.8 us, and the current falls from 13.1 uA before the first trip to 10.0 uA after the second. The last spike comes at the end of the latch phase (18.0 us). Run folder spec/power/tt.

![Layout of the edge unit](edge_unit_layout.png)

The drawn unit, 90.6 by 103.5 um, rendered from the GDS by layout/render_png.py (`make layout-png`).

## Changes from the 0.35 um original

The technique is the PWM pixel with XOR subtraction from Design of computational CMOS image sensors, chapter 5. That design ran at 3.3 V with minimum-size devices and reported a 33 mV comparator offset, over half of our 60 mV threshold on its own. We carried it to 1.8 V devices and sized it for matching within 1.6 V of supply. Figures of earlier cuts below come from the schematic runs kept in the Design review of the edge unit and in the failure notes, and figures of the present unit come from the extracted runs above unless marked.

- **Headroom at 1.6 V.** The pixel window (0.2 to 0.6 V) must fit under a 1.6 V supply at both ends, and the two ends are worst at opposite corners. The input pair's n-well is tied to VDD, so body effect lifts the tail at the bottom of the range. With the well tied to the tail the held device kept only 0.023 V of V_SD at 0.2 V input at ff_hot. At 1.6 V the held device now keeps 0.203 V at fs_hot (0.15 V needed), and the tail source keeps 0.290 V at 0.65 V input at ss_cold (vsd_held_0p2 and vsd_tail_0p65 in spec/inl/fs_hot_vdd_1.6 and spec/inl/ss_cold_vdd_1.6).
- **Input pair of pfet_01v8_lvt, 26 um2 a device.** The pair is W 26 um, L 1 um, which gives about 3.0 mV sigma for the pair from the kit's matching constants. A short pair of the same area (W 52 um, L 0.5 um) needed less V_SG, which lowered the tail and lost the bottom of the range.
- **Low-threshold NMOS mirror load in weak inversion.** The load is nfet_01v8_lvt, 36/1.2 um (W/L 30). Its input-referred term is multiplied by gm_n / gm_p, which is above one (1.26 at tt, 1.38 at ss_cold), so the load needs area as well as the pair. The standard-threshold load left 0.099 V of headroom at fs_hot and an INL of 0.88 %. The common-source stage is also low-threshold (W/L 80), so the first stage sits at the mirror voltage when it trips, and without that the INL at fs_hot reached 3.6 %.
- **Offset budget.** The comparator offset sigma is 3.40 to 3.49 mV over the four corners from the kit's constants (px_comp_offset bench, schematic). On the extracted unit the threshold sigma is 5.30 and 5.22 mV at ss_cold, within the 6 mV stretch row.
- **Shutter and anti-blooming switches.** Without a shutter, steady light keeps discharging a pixel during the ramp and makes false edges. A shutter switch separates the photodiode from the held node from ramp start, and an anti-blooming switch holds the photodiode at VRST meanwhile. Every transistor bench keeps the light on through the ramp, and the held node moves by at most 1.03 mV before its trip (1.07 mV at ff_hot and 1.6 V).
- **MIM hold capacitor.** With only the comparator gate on the sense node, the shutter's charge step depended on the pixel level (15 mV dark against 29 mV near 0.25 V at tt), a gain error of about 4 % that moves the threshold by 2 to 3 mV. A 0.24 pF cap_mim_m3_2 on each sense node brings the step down to 2.6 and 5.4 mV at tt (schematic).
- **Steered integrator current with a dump node.** The 0.5 uA source is steered by the XOR and its complement between C_int and a dump node held by a diode load, so little charge is shared at switching and no feedback amplifier is needed. C_int is a 1.5 pF cap_mim_m3_1.
- **Bias decoupling.** Every comparator trip kicked the shared bias line, and the integrator current fell by about 1.7 % for a microsecond, roughly 1 mV of threshold error. The pixel comparators' second-stage sources are now two 1/1 um devices in place of 64 um2 of gate on the line, and two 10/10 um PMOS gates decouple it to VDD. In the layout a ground track separates the bias track from comparator B's output. The step after a trip is 0.27 to 0.34 mV on the extraction at the four corners (bias_kick bench, row bias_step of `signoff run signoff/edge_unit_drawn.toml`).
- **Drawn and extracted.** The unit is drawn in Magic Tcl (9,378 um2), and every row above simulates its flat extraction. DRC and LVS of the unit are checks of `signoff run signoff/edge_unit_drawn.toml`, which passes both.
