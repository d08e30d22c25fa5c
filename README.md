# rumpulse-edge

rumpulse-edge is a pixel-pair edge-detection unit for a low-power vision sensor on SKY130 (1.8 V devices, 1.6 to 1.95 V, -20 to 85 C). Each pixel's held sense voltage is turned into a pulse by its own comparator against a shared ramp (0.15 to 0.65 V at 50 mV/us). An XOR gate leaves a pulse as long as the difference of the two, a gated 0.5 uA current source integrates it on about 1.5 pF (a MIM plate with the edge comparator's gate and the wiring), and an edge comparator against VREF (0.4 V) flags the pair when the two pixels differ by more than 60 mV. A latch keeps the answer on FLAG, and a SystemVerilog sequencer runs one conversion every 20 cycles of a 1 MHz clock.

The column edge_column places twelve such units on shared lines with their own ramp generator ramp_gen, a replica of the integrator that charges C_r from the same unit current source. Its threshold is then VREF times a ratio of matched currents and matched capacitors, so it stays within 59.8 and 61.3 mV over the four corners, where the unit with the bench's ramp moves from 53.9 to 66.7 mV with the MIM capacitance. Its ramp line carries 36 pF of MIM capacitance to VSS, so a supply step hardly reaches it, and with PD_RAMP high the generator is powered down and the column runs from a ramp driven into its RAMP pin.

The technique is the PWM computational pixel with XOR subtraction of Li (Design of computational CMOS image sensors, chapters 4.2 and 5), carried from 0.35 um at 3.3 V to 1.8 V devices. The original used minimum-size comparators with a 33 mV offset. Here the comparator pair is 26 um2 a device with a low-threshold NMOS load in weak inversion, and a shutter switch with an anti-blooming switch separates each photodiode from its held node during the ramp, so steady light cannot move a held level.

```
             VRST (0.6 V)                       RAMP (0.15 -> 0.65 V, 50 mV/us, shared)
                |                                   |
 PD_A --[px_sense A]-- sense_a --[px_comp A]-- pwm_a --+
                |                                   |  |
 PD_B --[px_sense B]-- sense_b --[px_comp B]-- pwm_b --+--[xor_pulse]-- x, xb --[integrator]-- vint --[edge_comp]-- dec --[latch]-- FLAG
                |                                                            |     C_int 1.5 pF      |                  |
        PIX_RST, SHUTTER                                                  INT_RST                 VREF (0.4 V)     FLAG_LATCH
 pwm_b --[kit inverter]-- clock of a kit flop sampling pwm_a --[kit latch, FLAG_LATCH]-- SIGN
 IBIAS (1 uA drawn out) --[NMOS switch, open while PD is high]-- bias diode and its decoupling -- VBP to every PMOS current source

 edge_seq (SystemVerilog, CLK 1 MHz): PIX_RST, SHUTTER, RAMP_START (to the ramp generator), INT_RST, FLAG_LATCH, PD (from SLEEP), PD_RAMP (from SLEEP and EXT_RAMP)
```

## Results

Every transistor figure below comes from the flat extraction of the drawn unit (Magic, wiring capacitance, no wire resistance), made by `signoff run` on each configuration in the fresh-clone run of `.ci/run` on commit 1af5566, where `signoff/edge_unit.toml` ended SIGNOFF PASS. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.6 V, -20 C, capacitors high), ff_hot (ff, 1.95 V, 85 C, capacitors low) and fs_hot (fs, 1.6 V, 85 C). The sequencer's buffers and the flag loads are kit cells extracted from the kit's layout, so every row of signoff's table is judged on extracted netlists. The flags bench simulates one unit a pair, twelve runs a corner, and the model bench's threshold search one unit a step (doc/one-unit-benches.md compares them with the earlier twelve-unit runs at tt).

| Row | Limit | Result | Where |
|---|---|---|---|
| Wrong flags, twelve pairs, typical | 0 | 0 | tt |
| Wrong flags, twelve pairs, every corner | 0 | 0 | tt, ss_cold, ff_hot, fs_hot |
| Pulse-width INL, 0.2 to 0.6 V, at 1.6 V | 1 % | 0.434 % (worst) | fs_hot; 0.076 % ss_cold, 0.085 % tt, 0.140 % ff_hot, all at 1.6 V |
| Threshold sigma, A above B | 10 mV (stretch 6) | 6.30 mV, stretch row missed | ss_cold, 40 samples |
| Threshold sigma, B above A | 10 mV (stretch 6) | 5.37 mV | ss_cold, 40 samples |
| Instances deciding +-30 and +-90 mV | 38 of 40 | 40 of 40 | ss_cold, 40 samples |
| Power during conversion | 45 uW | 21.96 uW | tt (19.20 uW ss_cold, 25.30 uW ff_hot, 20.11 uW fs_hot) |
| Extracted threshold with the bench ramp, A above B and B above A (project rows) | 58 to 62 mV | 59.93 and 59.90 mV | tt |
| FLAG before the first strobe (project row) | 0.1 of vdd | below 5e-8 of vdd | every corner, VDD up before the reset |
| Held-node movement before its trip, light on (project row, flags bench) | 3 mV | 1.07 mV (worst) | ff_hot; 0.95 tt, 0.83 ss_cold, 1.02 fs_hot |
| Bias-line step in the 300 ns after a comparator trip (project row, one unit) | 0.5 mV | 0.40 mV (worst) | ff_hot; 0.36 tt, 0.31 ss_cold, 0.34 fs_hot |
| Threshold from V_int of a 90 mV pair, scaled (project row) | 40 to 80 mV | 52.8 to 66.5 mV | ff_hot to ss_cold; 59.4 mV tt |
| Model threshold against the extracted unit, worse polarity | 4 mV | 1.43 mV (worst) | ss_cold; 1.43 tt, 1.42 ff_hot, 0.71 fs_hot |
| Model edges right on a 64 by 64 synthetic image (stretch) | 98 % | 99.68 % (worst) | ff_hot; 99.73 % tt, 99.78 % ss_cold, 99.75 % fs_hot |
| Sequencer bench around the model and reset test | 0 failures | 0 of 121,672 checks | Icarus |
| Sequencer worst setup and hold slack, 5 % derate | 0 ns | 596.23 ns and 0.142 ns | OpenROAD, sky130hd, slow and fast corners |
| Sequencer detailed-route violations | 0 | 0 | OpenROAD, sky130hd |
| SIGN wrong where FLAG is 1, twelve pairs, both conversions (project row) | 0 | 0 | every corner |
| Standby, VDD and IBIAS with PD high (project row) | 10 nA | 2.97 nA | tt (0.46 nA ss_cold, 530 nA ff_hot, 125 nA fs_hot, printed) |
| FLAG after a reset that starts asleep (project row) | 0.1 of vdd | below 5e-8 of vdd | every corner |
| Wrong FLAG or SIGN in the first conversion after a wake (project row) | 0 | 0 | every corner |

The ramp-loading row, which loads an outside ramp with a crowd, is now a row of the column, since it runs on the column with ramp_gen powered down.

C_int is a 26.55 um square plate, which with the edge comparator's gate and the wiring makes about 1.5 pF at vint, and it puts the extracted threshold at tt on 60 mV with the bench ramp. Over the 40 mismatch samples at ss_cold the threshold's mean is 66.6 mV (A above B) and 63.8 mV (B above A), from 52.4 to 81.6 mV, because the MIM capacitor is high there. The pair offset has a sigma of 5.48 mV, the edge comparator's offset 5.11 mV about a mean of -8.2 mV (near VREF, so under 1 mV referred to the pixels), and the integrator's pedestal 1.53 mV. The edge comparator's offset spread from 3.29 mV with its earlier load, and with it the threshold sigma of A above B went from 5.64 to 6.30 mV, over the 6 mV of its stretch row; the fixed seeds also give the unit other draws now that it carries more devices, so the two figures are not a pair comparison. The inl bench prints both headroom margins: at 1.6 V the held device keeps 0.205 V of V_SD at 0.2 V input at fs_hot (0.15 V needed), and the tail source keeps 0.290 V at 0.65 V input at ss_cold. The last comparator trips 1.89 us or more before FLAG_LATCH rises, and PIX_RST is at the rail 20 ns after its edge.

The model's thresholds at the four corners (58.5, 65.2, 52.5 and 60.3 mV at tt, ss_cold, ff_hot and fs_hot) follow the extracted unit's (59.9, 66.7, 53.9 and 61.0 / 60.9 mV), found by one-unit runs at stepped differences, and the model takes every parameter from a run of the extracted unit at the same corner. The model sits 1.4 mV low at three corners, where it sat within 0.01 mV before the modes; the cause was not isolated. doc/datasheet.md gives the parameters at each corner, the minimum, typical and maximum of every figure with its run folder, and the plots.

The bias_kick bench also prints the drift of the bias line up to the moment V_int reaches VREF, which comes from the edge comparator's second stage leaving its rail as it nears its decision: 0.10 to 0.14 mV at the four corners (2.3 mV at fs_hot with the earlier load). That drift is part of every threshold the benches measure.

The leaf blocks pass DRC, LVS and a row each on their own extraction at the four corners (`signoff/edge_blocks.toml`): the held device of px_comp keeps at least 0.211 V of V_SD at 0.2 V input (0.15 V needed), a held sense node droops by at most 0.050 mV in 12 us (1 mV allowed), the XOR's delays spread by at most 0.41 ns (5 ns allowed), the integrator current changes by at most 0.31 % from 0.1 to 0.6 V (1 % allowed), the edge comparator's offset is within 0.23 mV (2 mV allowed) and its input pair keeps at least 0.116 V of V_SD at its trip at VREF 0.2 V (0.1 V needed), ramp_gen's ramp alone on 1.7 pF bends from its best-fit line by at most 0.111 % of full scale (0.3 % allowed), ramp_gen draws at most 0.063 nA in power-down (5 nA allowed), and its supply-to-RAMP gain stays at -31.4 dB or less from 1 kHz to 100 MHz (-20 dB allowed). Block areas: px_comp 788 um2, px_sense 228 um2, XOR 272 um2, integrator 856 um2, edge comparator 784 um2, ramp_gen 22,309 um2.

### Layout

![Layout of the edge unit](doc/edge_unit_layout.png)

The unit measures 90.6 by 103.5 um, 9,378 um2, which is over the 8,000 um2 aimed at, and kept its size and height when it took the modes. The blocks fill about 4,400 um2 of it, and the rest is wiring channels and the free space beside the two sense nodes. Rows run from the bottom: the FLAG and SIGN latches and the integrator's port channel; the XOR with the bias diode, the integrator with C_int and the edge comparator; the two pixel comparators (the same cell in the same orientation) with the bias decoupling; the two sense nodes, each over its comparator, with equal vertical sense routes; and the channel where the sense nodes' shared lines join. The SIGN flop and its inverter sit below the XOR, and the power-down inverter, the bias switch and the bias pull-up at the right edge beside the IBIAS pad. The edge comparator hangs from the top of the lower row, 2 um taller than before, so that PD and its complement reach its clamps from below. The pixel comparator's pair is common-centroid with a dummy at each end, and its mirror is interdigitated; the edge comparator's pair is common-centroid with dummies, and its mirror load is one eight-finger device in A B B A A B B A order; the integrator's two sources face the bias diode. RAMP reaches both comparators by branches of one shape. No line of the sequencer (PD and its complement included), nor pwm_a, pwm_b, x, xb, dec or the SIGN nets, crosses or runs beside sense_a, sense_b or vint (sign_sample comes closest to vint, 3.8 um away, with 0.19 fF), and a ground track separates the bias track from comparator B's output track. The picture is rendered from the GDS by `layout/render_png.py` (`make layout-png`).

## The column

```
 IBIAS_RAMP (1 uA drawn out) --[NMOS switch, open in power-down]--[bias diodes, decoupled]-- VBPR
                                                                                               |
 VDD --[unit PMOS source, 0.5 uA]-- vcr --[two-stage buffer, unity gain]-- RAMP --+--> 12 x edge_unit, 1.24 mm of line
                                     |                                      |
                         C_r, 7 x 25.9 um cap_mim_m3_1          36 pF of stacked MIM to VSS (line capacitance)
                                     |
 VRAMP_LO (0.15 V) --[nfet switch, on while RAMP_START is low or PD_RAMP is high]-- vcr
```

The column edge_column places twelve drawn units on shared lines of 1.24 mm (twelve units of 103.5 um, 210 fF a line from Magic's extraction of a metal4 bus) and drives their RAMP line from its own generator. ramp_gen is a replica of the integrator. The same unit PMOS source, biased from an identical pair of diodes on IBIAS_RAMP, charges C_r, which is seven plates of the MIM type and plate order of C_int. A switch holds vcr at VRAMP_LO while RAMP_START is low, and a two-stage buffer in unity gain (pfet_01v8_lvt input pair, low-threshold NMOS mirror, NMOS output stage with a 6 uA PMOS source, 1.9 pF Miller capacitor with a 260 um poly nulling resistor) copies vcr onto the line. With S = I_r / C_r the threshold becomes

    dV_th = VREF * (I_r / I_int) * (C_int / C_r)

so the MIM corner, temperature and supply cancel. The C_r plates are 25.9 um square, 0.3 um less than C_int's, which sets the threshold at tt to 60 mV on the extracted column. The ramp's slope still follows C_r (44 mV/us at ss_cold, 56 mV/us at ff_hot), and the pixel at 0.6 V trips 0.76 us before FLAG_LATCH at ss_cold.

The line is the hard part. Twelve units in a flat part of a scene trip within a few nanoseconds, and each trip takes up to 3 fC from the line in about 10 ns, faster than any buffer on these currents can answer. The line therefore carries 36 pF of its own: nine stacks of a cap_mim_m3_1 (25.9 by 40 um) under a cap_mim_m3_2 (23.4 by 40 um), RAMP on the shared metal4 and VSS on metal3 and metal5. A MIM capacitor is linear, so the line keeps its capacitance at the bottom of the ramp, where a bright crowd sits and where an accumulation MOS capacitor would be weakest. The line capacitance is referenced to VSS, as the held sense nodes are, so a supply step reaches the line only through the buffer. VBPR is decoupled to VDD with eight 10/10 um PMOS gates, so the output source's gate follows VDD. Supply to RAMP is -32.9 dB at 1 MHz (tt) where the earlier line of 33 pF of PMOS gate on VDD gave -5.7 dB (ramp_gen_psrr bench on the extracted ramp_gen). The buffer's feedback input is a port of its own (RAMP_SENSE), joined to RAMP in the column, so that the ramp_loop bench can break the loop without moving its operating point.

![Supply to RAMP](doc/supply_rejection.png)

**Power-down and the outside ramp.** While PD_RAMP is high, an NMOS switch opens between IBIAS_RAMP and the bias diodes, a PMOS pulls VBPR to VDD, so the ramp source, the tail and the output source are off, an NMOS holds the output device's gate at VSS, and the reset switch stays on, so vcr sits at VRAMP_LO and no gate floats. RAMP is then left to the pin, and the column runs from a ramp driven into it. The sequencer edge_seq drives PD_RAMP from its EXT_RAMP input. It samples EXT_RAMP only where a conversion ends, and after PD_RAMP falls it waits five idle cycles, so ramp_gen has 11 us before the next ramp start. The generator's current is back within 0.1 % in 6.1 to 6.6 us (ramp_gen_standby bench, extracted, four corners). As ramp_gen wakes, its output source comes back before the buffer's first stage takes hold, and RAMP rises to about 0.24 V 2.4 to 3.7 us after PD_RAMP falls (outside_ramp runs of the column's configuration, four corners). It is back within 5 mV of VRAMP_LO by the end of the idle cycles (13 mV at ss_cold) and within 2 mV of its usual start level by ramp start. The comparators may switch during the wake, but INT_RST holds every integrator and FLAG_LATCH is low, so no flag changes. An outside driver must let go of the line before PD_RAMP falls, or it fights the buffer. The line keeps its 36 pF, so an outside driver supplies about 2 uA at 50 mV/us, and with an outside ramp the threshold follows that ramp's slope, as the unit's does.

| Row | Limit | Result | Where |
|---|---|---|---|
| Wrong flags, twelve pairs on the column's own ramp, typical | 0 | 0 | tt |
| Wrong flags, twelve pairs on the column's own ramp, every corner | 0 | 0 | tt, ss_cold, ff_hot, fs_hot |
| Buffer phase margin, whole column as load, RAMP 0.15, 0.4 and 0.7 V | 60 degrees | 72.3 degrees (worst) | ss_cold; 76.6 tt, 79.7 ff_hot, 80.3 fs_hot |
| Buffer gain margin, same loop | 10 dB | 32.0 dB (worst) | ss_cold; 32.6 tt, 33.2 ff_hot, 32.9 fs_hot |
| Threshold, A above B (project row) | 57 to 63 mV | 59.78 to 60.82 mV | ss_cold to fs_hot; 59.96 mV tt, 60.51 mV ff_hot |
| Threshold, B above A (project row) | 57 to 63 mV | 59.93 to 61.25 mV | ss_cold to fs_hot; 60.12 mV tt, 60.66 mV ff_hot |
| Pair error in a crowd, four crowds (project row) | 2 mV | 0.44 mV (worst) | ff_hot; 0.35 tt, 0.29 ss_cold, 0.37 fs_hot |
| Transitions of a comparator in one ramp, crowd cases (project row) | 1 | 1 | every corner |
| Pair width change from a 20 mV VDD step in its pulse (project row) | 3 mV | 1.79 mV (worst) | ff_hot; 1.68 tt, 1.61 ss_cold, 1.75 fs_hot |
| Wrong flags, twelve pairs, first conversion on an outside ramp, second on ramp_gen after PD_RAMP falls (project row) | 0 | 0 | tt, ss_cold, ff_hot, fs_hot |
| Ramp loading, (0.23, 0.2) beside dark against bright units, column on an outside ramp (project row) | 2 mV | 0.41 mV | tt |
| Column power during conversion, per unit (project row) | 45 uW | 22.62 uW | tt (20.00 uW ss_cold, 25.58 uW ff_hot, 20.64 uW fs_hot) |
| Ramp INL, 0.2 to 0.6 V (project row) | 0.3 % of 8 us | 0.155 % (worst) | fs_hot; 0.041 % tt, 0.045 % ss_cold, 0.039 % ff_hot |
| Latch margin, last trip to FLAG_LATCH (project row) | 0.5 us | 0.75 us (worst) | ss_cold; 1.84 us tt, 2.88 us ff_hot, 1.79 us fs_hot |
| ramp_gen standby current, VDD and IBIAS_RAMP with PD_RAMP high (project row, edge_blocks) | 5 nA | 0.063 nA (worst) | ff_hot; 0.046 tt, 0.038 ss_cold, 0.047 fs_hot |

Every figure of this table comes from the fresh-clone run of `.ci/run` on commit 1af5566 (units and ramp_gen both extracted). edge_blocks ended SIGNOFF PASS and edge_column SIGNOFF OPEN, with every row met and only its planted fault `line_cap_to_vdd` on the pending list, since supply_step_error does not catch it. Twelve units share one deck only where the shared line is what a bench checks: column_flags, column_crowd and ramp_load. column_threshold, supply_step and outside_ramp run ramp_gen with one unit and the rest of the line's load (eleven units' RAMP input capacitance, 1.65 pF, and 210 fF of wire), one run a step.

- column_threshold runs each polarity at differences of 0.9 and 1.1 times 0.15 VREF (54 and 66 mV at VREF 0.4 V), at VREF 0.2, 0.4 and 0.6 V, over common modes of 0.25 to 0.53 V. The flags bracket the threshold, and V_int of the two runs, interpolated to VREF, places it.
- supply_step steps VDD up by 20 mV in 10 ns just after the first trip of the pair (0.29, 0.2), in the middle of its pulse, and 100 ns before its second trip, and compares each run with the same pair without the step. Each step moves both held nodes up by 2.4 to 2.7 mV and leaves them there, which is the unit's own share of a supply step. The ramp steps up by about 1.1 mV and stays there, because the bench bias sink's 1 pF on IBIAS_RAMP draws charge through the bias diodes and the ramp source mirrors half of it onto C_r (ramp_gen alone, extracted). A step between the trips therefore widens the pair by about the difference, 1.1 to 1.8 mV at the four corners.
- column_crowd is four one-column decks, run two at a time and read together. The pair (0.43, 0.37) sits beside ten units at 0.37 V and beside ten at 0.425 V, the pair (0.432, 0.368) beside ten units at 0.37 V, and the pair (0.262, 0.198) beside ten units at 0.2 V, each against the same pair in a column of dark units. In every case each comparator switched once in its ramp. The largest error belongs to the pair (0.43, 0.37) beside ten units at 0.425 V, whose A side crosses 100 ns after the crowd: 0.35 mV at tt and 0.44 mV at ff_hot, where the line dips by 1.0 mV at the crowd's trip (0.8 mV at tt, 3.3 mV with the line of PMOS gate on VDD). The bright crowd near 0.2 V dips the line by 0.45 to 0.78 mV and moves its pair by 0.17 mV at most (fs_hot).
- outside_ramp runs each of the twelve pairs of the flags bench on one unit and ramp_gen's line, with the bench ramp driven through 1 kohm into RAMP. EXT_RAMP is high in the first conversion, so PD_RAMP is high, and falls in its cycle 18, when the bench ramp lets go of the line. The second conversion then runs on ramp_gen after the five idle cycles. The bench draws IBIAS_RAMP with a wide-swing cascode mirror, whose devices keep 0.13 V or more of V_DS beyond saturation. The unit's own bias sink is the ideal one here, since the unit is not powered down.
- ramp_load runs the column with EXT_RAMP high throughout, so the bench ramp drives a line that a crowd loads.

The threshold at the four corners, both polarities, on the extraction:

| Corner | Unit with the bench ramp (50 mV/us) | Column with its own ramp |
|---|---|---|
| tt | 59.93 / 59.90 mV | 59.96 / 60.12 mV |
| ss_cold | 66.67 / 66.64 mV | 59.78 / 59.93 mV |
| ff_hot | 53.93 / 53.92 mV | 60.51 / 60.66 mV |
| fs_hot | 60.99 / 60.89 mV | 60.82 / 61.25 mV |

The unit's figures come from the model bench's search in `signoff run signoff/edge_unit.toml`, the column's from column_threshold. What remains of the corner spread on the column (about 1.5 mV) is the part of the unit's threshold that does not follow C: the integrator's pedestal, the edge comparator's offset and the comparators' delays.

![Threshold at the corners](doc/threshold_corners.png)

### Layout of ramp_gen

![Layout of ramp_gen](doc/ramp_gen_layout.png)

ramp_gen measures 89.2 by 250.1 um, 22,309 um2, where the generator with its line capacitance on VDD measured 89.2 by 115.7 um. The seven C_r plates and the Miller capacitor fill the lower array, in three columns, with the bias decoupling under the C_r plates. The line capacitance is a second array of nine stacked MIM pairs above it, behind a VSS shield on metal4 and metal5 that keeps 1.6 um from the vcr bus, so vcr sees no more wiring than before. Below the arrays one row holds the bias diodes with the ramp source between them (the same 4/4 cell in the same orientation), the buffer's tail and its 6 uA output source. The input pair is common-centroid (A B B A) with a dummy at each end, and the mirror load is drawn in the same order. The reset switch, its NAND and the RAMP_START inputs sit at the left, away from vcr, and the power-down switches fill the bottom right corner.

## Modes

The unit and the column have three modes beside plain conversion, each driven by edge_seq.

- **Power-down.** PD opens an NMOS switch between the IBIAS pin and the unit's bias line, pulls the line to VDD and clamps every comparator node that drives a gate to a rail, so the outside sink draws nothing, DEC is 0, and FLAG and SIGN hold. ramp_gen does the same with PD_RAMP. edge_seq raises PD and PD_RAMP while its SLEEP input is high, samples SLEEP only between conversions, and after SLEEP falls waits five idle cycles before the next conversion's reset, so the bias lines settle for 11 us before the ramp starts. In reset PD follows SLEEP, so a chip that powers up asleep stays down and its reset still writes FLAG 0.
- **Signed edge.** A kit flop clocked through a kit inverter as pwm_b falls samples pwm_a, and a second kit latch passes it to SIGN with FLAG_LATCH. SIGN is 1 where A's held level is above B's (B is the brighter pixel) and is defined where FLAG is 1.
- **Programmable threshold.** On the column the threshold is 0.15 VREF, so VREF from 0.2 to 0.6 V sets 30 to 90 mV. The edge comparator's load is a low-threshold NMOS mirror of W/L 35, so its input pair keeps its V_SD with V_int near 0.2 V.

| Row | Limit | Result | Where |
|---|---|---|---|
| Standby of one unit, VDD and IBIAS with PD high (project row standby) | 10 nA | 2.97 nA | tt (0.46 nA ss_cold, 530 nA ff_hot, 125 nA fs_hot, printed) |
| Standby of the column per unit, ramp_gen included (project row column_standby) | 10 nA | 3.86 nA | tt (1.41 nA ss_cold, 531 nA ff_hot, 126 nA fs_hot, printed) |
| FLAG after a reset that starts with SLEEP high (project row flag_asleep) | 0.1 of vdd | below 5e-8 of vdd | every corner |
| Wrong FLAG or SIGN in the first conversion after a wake, one unit (project row wake_decision) | 0 | 0 | every corner |
| Wrong flags of the column's second conversion, the first after a wake (column_flags_corners) | 0 | 0 | every corner |
| Flagged pairs with a wrong SIGN: unit, column and outside ramp (project rows flag_signs, column_signs, outside_signs) | 0 | 0 | every corner |
| Threshold at VREF 0.2 V, A above B and B above A (project rows threshold_low_pos and _neg) | 27 to 33 mV | 29.91 to 31.06 mV | ss_cold to fs_hot; 30.09 / 30.17 mV tt |
| Threshold at VREF 0.6 V, A above B and B above A (project rows threshold_high_pos and _neg) | 85.5 to 94.5 mV | 89.49 to 91.14 mV | ss_cold to fs_hot; 89.66 / 89.95 mV tt |
| Edge comparator's pair V_SD at its trip, VREF 0.2 V (project row edge_pair_headroom, edge_blocks) | 0.1 V | 0.116 V (worst) | fs_hot; 0.322 tt, 0.424 ss_cold, 0.214 ff_hot |
| Bias line within 1 mV of its level after PD falls (printed) | | 1.75 to 2.33 us, ramp_gen 4.56 to 5.20 us | four corners; the ramp starts 11 us after PD falls |
| Energy of a conversion with its wake, per unit on the column (printed) | | 558 pJ | tt (481 pJ ss_cold, 649 pJ ff_hot, 511 pJ fs_hot) |

The unit's rows come from `signoff run signoff/edge_unit.toml`, the column's from `signoff run signoff/edge_column.toml` and the edge comparator's from `signoff run signoff/edge_blocks.toml`, all in the fresh-clone CI run named under Results, on the extracted unit, ramp_gen and edge comparator. Standby is 2.97 nA a unit at tt, but at 85 C the minimum-length PMOS devices of the XOR's input inverters, held off with both PWM high, leak about 110 nA each, so a unit draws 125 nA at fs_hot and 530 nA at ff_hot; the datasheet gives the device currents.

doc/datasheet.md has the timing of each mode, the standby current and the energy of a conversion with its wake at every corner, and the threshold against VREF.

![Threshold against VREF](doc/threshold_vref.png)

## Ports of edge_column

| Port | Direction | Level or range | Notes |
|---|---|---|---|
| VDD, VSS | supply | 1.6 to 1.95 V | |
| IBIAS0 to IBIAS11 | input | 1 uA drawn out of each pin | one for each unit's bias diode |
| IBIAS_RAMP | input | 1 uA drawn out of the pin | ramp_gen's bias diodes, with 1 Gohm or more of sink impedance; the pin is opened in power-down |
| VRST, VREF | input | 0.6 and 0.4 V | shared by the twelve units |
| VRAMP_LO | input | 0.15 V | the ramp's start level |
| PIX_RST, SHUTTER, INT_RST, FLAG_LATCH | input | CMOS, 0 to VDD | from edge_seq |
| RAMP_START | input | CMOS, 0 to VDD | from edge_seq, to ramp_gen |
| PD | input | CMOS, 0 to VDD | from edge_seq; high powers the twelve units down |
| PD_RAMP | input | CMOS, 0 to VDD | from edge_seq; high powers ramp_gen down and leaves RAMP to the pin |
| PD_A0 to PD_A11, PD_B0 to PD_B11 | analog | 0.15 to 0.6 V | photodiodes |
| FLAG0 to FLAG11 | output | CMOS, 0 to VDD | |
| SIGN0 to SIGN11 | output | CMOS, 0 to VDD | each unit's SIGN |
| RAMP | output or input | 0.15 to 0.85 V | driven by ramp_gen, or from outside while PD_RAMP is high (about 36 pF) |

ramp_gen's own ports are VDD, VSS, IBIAS_RAMP, VRAMP_LO, RAMP_START, PD_RAMP, RAMP and RAMP_SENSE, in that order. The ramp is not clamped. It rises until RAMP_START falls (to about 0.70 V at ss_cold and 0.85 V at ff_hot) and returns to VRAMP_LO while INT_RST is high.

## Ports of edge_unit

| Port | Direction | Level or range | Notes |
|---|---|---|---|
| VDD, VSS | supply | 1.6 to 1.95 V | metal4 pads on the comparator rails |
| IBIAS | input | 1 uA drawn out of the pin, about VDD - 1.1 V | the sink needs 1 Gohm or more of its own impedance; the pin is opened in power-down |
| VRST | input | 0.6 V | sense-node reset level |
| VREF | input | 0.4 V | edge comparator reference |
| RAMP | input | 0.15 to 0.65 V at 50 mV/us | shared by a column |
| PIX_RST, SHUTTER, INT_RST, FLAG_LATCH | input | CMOS, 0 to VDD | from the sequencer edge_seq |
| PD | input | CMOS, 0 to VDD | power-down, active high, from edge_seq; FLAG and SIGN hold |
| PD_A, PD_B | analog | 0.15 to 0.6 V | photodiodes, about 10 fF each |
| FLAG | output | CMOS, 0 to VDD | the kit latch's Q |
| SIGN | output | CMOS, 0 to VDD | 1 where A's held level is above B's (B is the brighter pixel); defined where FLAG is 1 |

## Use

The tools are those of the machine: ngspice 45 with the d_cosim Icarus bridge, Icarus Verilog, xschem, Magic, Netgen and KLayout (with its Python module in `$PYTHON_EXE`), OpenROAD with Yosys and the OpenROAD flow scripts under `FLOW_HOME`, and the SKY130 PDK under `PDK_ROOT`, with Python 3, NumPy, Matplotlib and pytest. The project also needs `signoff`, the sign-off command installed on the machine, which judges every figure against the specification's limits. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has all that fails on the pending list, `signoff/pending`.

Set up and run the main job (the Python packages, netlists from the schematics, the sequencer build, the layout, then every bench at every corner on the extracted unit):

    python3 -m pip install numpy pytest matplotlib && make all layout && signoff run signoff/edge_unit.toml

The tests that CI runs, in a fresh clone:

    bash .ci/run

`.ci/run` installs the Python packages, regenerates the netlists and checks them against the committed ones, builds the sequencer and the layout, prints `signoff/pending`, runs `signoff run` on every configuration in `signoff/` with the time each took and `make test` (pytest on the measurement, command bench, model bench, logic bench and plot code) beside them, and makes the datasheet plots again from the runs. The four configurations are `edge_blocks` (the five leaf blocks of the unit and ramp_gen: DRC, LVS, extraction and a row each, with the edge comparator's pair headroom at VREF 0.2 V, ramp_gen's ramp INL, standby current and supply rejection, and one planted fault: the line capacitance wired to VDD), `edge_unit_drawn` (the whole unit: DRC, LVS, extraction, the bias_kick row and the layout fault), `edge_unit` (every row of the specification on the unit's extraction, SIGN, standby and the wake, the model bench, the sequencer's logic bench and flow, and four planted faults: the edge comparator's inputs swapped, C_int drawn at half its size, the bias pin's series switch left out, and FLAG_LATCH one cycle early) and `edge_column` (the column's rows on the extracted units and ramp_gen, and two planted faults: the buffer's Miller capacitor left out, and the line capacitance wired to VDD, which supply_step_error does not catch and which stands on the pending list). The unit and the column start first, side by side, since most of their runs simulate one unit and together they keep the eight cores busy to the end. The unit, the tests and the two drawn configurations run at a lower priority (nice 10), so that the column's twelve-unit runs, the longest of all, keep a core each from the start; at one priority column_flags and ramp_load ran past their 30-minute limit. Every configuration doubles its time-outs (`patience = 2`), since on a machine with 2.0 GHz cores those runs take 23 and 21 minutes of a core alone at tt and ran past 30 minutes in CI. A fresh-clone run of `.ci/run` in this arrangement (commit 1af5566) took 33.5 minutes on 8 cores, over the 30 minutes aimed at (signoff/pending, ci_time): edge_column 1,418 s and edge_unit 1,998 s side by side, with the drawn configurations and the tests beside them. Its simulation figures are those given here, and its only failure was a test that relied on a 50 ms sleep on the loaded machine, mended since. On a machine of 8 cores at 2.0 GHz a fresh-clone run of commit 1029dce passed in 57.8 minutes (edge_column 2,370 s and edge_unit 3,448 s side by side) with the same figures. doc/failures/column-cpu-time.md keeps the attempts that led there.

Other targets: `make sim-typ` runs the twelve pairs at tt side by side, one unit a pair, and prints their levels, pulse widths and flags, `make corners` runs the flags and inl benches at every corner, `make mc` runs the 40 mismatch samples, and `make crossings` runs each block's own bench at the corners and at the crossings of the specification's ranges (outside CI, schematic netlists). `make layout` runs the Magic scripts into `build/layout`, `make drc` and `make lvs` run those checks of both drawn configurations, and `make pex` extracts the unit and simulates one conversion of it (the bias_kick bench at tt). `make model` runs the model bench at every corner (parameters from the extracted unit, the model in Icarus, the threshold search on the extracted unit and the synthetic image), `make logic` runs the sequencer's logic bench and its OpenROAD flow (`make logic-bench` and `make flow` alone; the flow's own `make lvs` fails as installed and is left out), `make column` signs off the column, `make sim-column` runs its flags bench at tt and prints the table, and `make datasheet` makes the plots in doc/ from the last full runs of `signoff/edge_unit.toml` and `signoff/edge_column.toml`, running each first if there is none.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | schematics and symbols of the five leaf blocks and ramp_gen |
| spice/ | netlists generated by xschem from xschem/ (`make netlists`), the hand-written unit, and the column (edge_array with the bench ramp, edge_column with ramp_gen) |
| layout/ | one Magic Tcl script a block, ramp_gen included, and one for the whole unit (`make layout` writes their .mag and GDS into build/layout), and the script that renders the layout pictures |
| rtl/ | the sequencer edge_seq |
| model/ | the real-number model of the unit, the bench ramp, the model bench and the synthetic image |
| tb/ | the sequencer's logic bench around the model, with its reset test |
| flow/ | the OpenROAD flow script of the sequencer on sky130hd, its SDC and timing script |
| benches/ | ngspice decks, the shared sources of a conversion and the bench bias sinks, the measurement script, the command benches of the column (line_bench.py) and their shared run helpers, block benches |
| signoff/ | the four sign-off configurations, the locked limits and the pending list |
| doc/ | the datasheet with its plot script and plots, the design review table, the block benches at the crossings, notes on design and layout failures, the layout pictures, the note on the one-unit benches, and the earlier supply-to-RAMP curve for the datasheet plot |
| tests/ | tests of the measurement, model bench, logic bench and plot code, bench cases and planted faults |
