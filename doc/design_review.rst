Design review of the edge unit
==============================

The plan was reviewed before design by reviewers who had only the specification and the plan, and a
second reading of the plan added three cases (R1 to R3). A review of the first cut as built added
cases 9 to 14, a review of the drawn unit with the plan of the column and its modes added cases 15
to 22, and a review of the landed column added cases 23 to 29. The table keeps each case that held,
what we changed, and the run that shows it.
Figures of cases 1 to 8 and R1 to R3 come from schematic netlists with estimated wire loads; the unit
is now drawn, and the rows named in the last column run on its flat extraction.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The bottom of the input range is lost at ff_hot: with a strong-inversion load the held device
       has about 0 V of V_SD at 0.2 V input and 1.6 V.
     - serious
     - The pair's n-well is tied to VDD, so body effect lifts the tail. The NMOS load is 24/1.2 um
       (W/L 20, weak inversion). With the well tied to the tail the px_comp headroom bench (schematic,
       ff, 85 C, 1.6 V) left 0.023 V.
     - ``inl`` at every corner with vdd 1.6 V prints ``vsd_held_0p2`` and ``vsd_tail_0p65``
       (row ``pulse_inl``); ``benches/px_comp_headroom.sp`` was run once at ff, 85 C, 1.6 V.
   * - 2
     - A shared ramp made as a current into a capacitor slows while the column's comparators load it,
       so the slope depends on the image.
     - serious
     - The bench ramp generator is buffered by an ideal follower and fed through 1 kohm. The later
       integrated generator must hold 1% slope while its load falls from 0.2 pF a comparator to zero.
     - ``flags`` prints the ramp slope in every pair's window and the latch margin after the last trip;
       project row ``ramp_load`` (``tests/cases/ramp_load.sp``) holds the (0.23, 0.2) pair's width
       beside eleven dark units and beside eleven bright ones, in two conversions of one column,
       within 2 mV.
   * - 3
     - A 10 Mohm shunt on the bias sink moves every current and the threshold.
     - moderate
     - Every bench sinks 1 uA through 1 Gohm and 1 pF. Block benches bias through the same diode.
     - ``flags`` and ``power`` print ``ibias_ua``; ``model_agreement`` is not built yet.
   * - 4
     - A 3.5 mV comparator leaves no room for the load's mismatch.
     - moderate
     - Pair 26 um2 a device (W 26, L 1), load 28.8 um2 a device, 3.0 and 1.2 mV.
     - ``benches/px_comp_offset.sp`` prints the pair and load terms apart; rows
       ``threshold_sigma_pos`` and ``threshold_sigma_neg``.
   * - 5
     - The flag has no defined state before the first strobe, and a metastable latch draws tens of uA.
     - moderate
     - The sequencer holds INT_RST and FLAG_LATCH high in reset, so FLAG is written 0.
     - ``power`` prints ``flag_before_strobe``; ``flags`` prints every flag of the first conversion.
       The sequencer's own reset test is not built yet.
   * - 6
     - The power bench averaged the wrong window and counted the bias twice.
     - moderate
     - Mean VDD current over the second whole conversion times vdd. The sequencer's buffers and the
       flag load run from a separate bench supply.
     - Row ``power``; ``power`` also prints the mean current of every phase.
   * - 7
     - A rule on the span of comparator delay is the wrong test of linearity.
     - moderate
     - Only the curvature counts, against a best-fit line.
     - ``inl`` prints the delay at each of the nine levels (row ``pulse_inl``).
   * - 8
     - CI time has little margin.
     - moderate
     - One conversion was timed before the column was written (px_chain bench, two pixel chains, 0.8 s at
       tt and 1.0 s at ss_cold). Each bench is one transient with a 10 ns step; the fresh-clone CI run
       took 8.4 minutes on 8 cores.
     - ``.ci/run`` prints the time of every configuration.
   * - R1
     - The rising tail drags the floating sense node. With the well tied to the tail, the held node
       moved 17.6 mV at tt and 47 mV at ff_hot before its trip (px_chain bench, schematic, 8 fF on
       the node).
     - serious
     - The well is tied to VDD (row 1), which leaves the held device's gate coupling to a fixed well.
       A 0.24 pF cap_mim_m3_2 hold capacitor on each sense node also holds the shutter's charge step
       to a few mV. Benches leave the node floating and read it before ramp start.
     - Project row ``hold_move`` (``flags``, 24 pixels in two conversions, every corner, at most 3 mV);
       ``benches/px_chain.sp`` prints the move and the shutter step.
   * - R2
     - Without a shutter, steady light keeps discharging the pixel during the ramp and makes false
       edges.
     - serious
     - A shutter switch separates the photodiode from the held node from ramp start, and an
       anti-blooming switch holds the photodiode at VRST meanwhile. The sequencer gains a SHUTTER
       output, high in cycles 0 to 5.
     - Every transistor bench keeps the light on through the ramp (``flags``, ``inl``, ``mc``,
       ``power``), and project row ``hold_move`` bounds how far a held node moves meanwhile.
   * - R3
     - Rows specified on extracted transistors are judged on a schematic netlist.
     - serious
     - The whole analog unit is drawn in Magic Tcl (``layout/``), passes DRC and LVS, and is the one
       cell of ``signoff/edge_unit.toml``, so every bench simulates its flat extraction.
     - ``signoff/edge_unit_drawn.toml`` (DRC, LVS, extraction, row ``bias_step``) and
       ``signoff/edge_blocks.toml`` (each leaf block); every row of ``signoff/edge_unit.toml``.
   * - 9
     - The bottom of the pixel window is lost at fs, 85 C, 1.6 V: the held device kept 0.099 V of
       V_SD at 0.2 V and pulse_inl reached 0.88%.
     - serious
     - fs_hot is the fourth corner. The mirror load and the common-source device are
       nfet_01v8_lvt (load 36/1.2 um, W/L 30), so the held device keeps 0.21 V at fs_hot
       (px_comp_headroom on the schematic and on the block's extraction).
     - ``pulse_inl`` and ``flags_corners`` at fs_hot; ``inl`` prints ``vsd_held_0p2`` at every
       corner; block row ``held_headroom`` (at least 0.15 V) on px_comp's extraction;
       ``make crossings`` with fs and sf at 1.6 V, hot and cold (``doc/crossings.md``).
   * - 10
     - Every comparator trip kicks the shared bias line, and the integrator current sags at the
       start of each pulse.
     - serious
     - The pixel comparators' second-stage sources are two 1/1 um devices (2 um2 of gate on VBP in
       place of 64), and two 10/10 um PMOS gates decouple VBP to VDD in the unit. The edge
       comparator keeps its unit sources, since it kicks only when it decides.
     - ``bias_kick`` bench (one unit) prints the step, the drift up to the decision and the
       integrator's slope early and late in a pulse; project row ``bias_step`` (at most 0.5 mV,
       derived in ``signoff/edge_unit_drawn.toml``) at every corner on the extraction.
   * - 11
     - The mismatch bench took the edge comparator's offset with V_int near 0.6 V, not near VREF.
     - moderate
     - The fifth conversion of ``mc`` is a +60 mV pair, so V_int rests near VREF while VREF sweeps
       from 0.2 to 0.6 V and back.
     - Rows ``threshold_sigma_pos`` and ``threshold_sigma_neg``; the mc measurement tests.
   * - 12
     - A conversion missing from a record was skipped silently.
     - moderate
     - Each deck writes the number of conversions it ran, and flags, inl and mc fail unless the
       record holds exactly that many.
     - ``tests/test_measure.py`` (a record cut short, a missing count).
   * - 13
     - FLAG sits at a random state until the first clock edge after power-up.
     - moderate
     - The sequencer forces its reset levels past its flops while RST_N is low, so they are known
       from time 0 and FLAG is written 0 before the clock starts.
     - ``logic`` holds RST_N low from time 0 and fails on any unknown output (row ``logic_bench``);
       ``power`` prints ``flag_at_start_share`` at 0.2 us and ``flag_before_strobe`` (row
       ``flag_reset``).
   * - 14
     - The bench photodiode model loads the PIX_RST line that it only needs to read.
     - moderate
     - The model delays a copy of PIX_RST made by a behavioural source, so it draws no current.
     - ``flags`` prints ``pix_rst_20ns_v`` and ``pix_rst_200ns_v`` at every corner.
   * - 15
     - Every transistor row of ``edge_unit.toml`` read "met on the schematic", because the benches'
       kit buffers and flag loads were simulated from their SPICE netlists.
     - moderate
     - Each kit cell that a bench instantiates has a ``[[cell]]`` entry with the kit's GDS and
       ``parasitics = "c"``, so it is extracted as the unit is. In the drawn configurations they are
       row cells, judged with the kit's taps, since a lone kit cell fails Magic's tap rules.
     - signoff's table of ``edge_unit.toml`` and ``edge_column.toml``: no row reads "on the
       schematic".
   * - 16
     - The threshold was not centred: 64.5 mV at tt with the bench ramp, 70.4 mV at ss_cold.
     - moderate
     - C_int's plate is 26.2 um square (27.2 before), 1.46 pF in all at vint. A first cut at 26 um
       gave 58.9 mV, because the pedestal grew on the smaller plate.
     - Project rows ``unit_centre_pos`` and ``unit_centre_neg`` (58 to 62 mV at tt) on the model
       bench's search of the extracted unit.
   * - 17
     - The column's shared-line loads were out of date (25 fF for 240 um).
     - moderate
     - Each line carries 210 fF, twelve times the 17.5 fF that Magic extracts for a 0.4 um metal4
       line between two neighbours over one unit's 103.5 um.
     - Every bench that places the twelve units (``column_flags``, ``column_crowd``, ``ramp_load``),
       and the line load of the one-unit column benches (``ramp_line_load``).
   * - 18
     - Power-down would leave every bias sink drawing 1 uA from VDD.
     - serious
     - PD opens an NMOS switch between the IBIAS pin and the unit's bias line and pulls the line to
       VDD; clamps hold every comparator node that drives a gate at a rail. ramp_gen does the same
       with PD_RAMP (case 27). Standby is 2.97 nA a unit at tt, 3.40 nA a unit on the column with
       ramp_gen, and the bias pins carry under 0.07 nA at every corner. The planted fault with the
       switch left out draws the sink's 1 uA again.
     - ``standby`` (row ``standby``, and the fault ``bias_switch_missing``), ``column_flags`` (row
       ``column_standby``), ``ramp_gen_standby``; every corner printed.
   * - 19
     - SIGN sampled on X would have no setup time when A is brighter.
     - serious
     - A kit flop clocked through a kit inverter as pwm_b falls samples pwm_a, and a kit latch holds
       it with FLAG_LATCH. Wherever FLAG is 1, pwm_a is steady for 1.2 us or more at that edge.
     - ``flags``, ``column_flags`` and ``outside_ramp`` print SIGN of every pair (rows
       ``flag_signs``, ``column_signs``, ``outside_signs``: no wrong sign at any corner).
   * - 20
     - Without centring, the column's ramp would have to run at 46.5 mV/us and the last pixel would
       trip as FLAG_LATCH rises.
     - moderate
     - The unit is centred first (case 16), and C_r is seven plates of 25.9 um, so the ramp runs near
       50 mV/us at tt and 44 mV/us at ss_cold.
     - ``column_flags`` prints the latch margin; project row ``latch_margin`` (0.5 us or more) at
       every corner.
   * - 21
     - The crowd cases could not show a comparator turned back, and the threshold bench was itself a
       crowd.
     - moderate
     - ``column_crowd`` adds the pair (0.432, 0.368) beside ten units at 0.37 V, whose B side trips
       40 ns before the crowd. ``column_threshold`` runs one unit a step on ramp_gen, with common
       modes spread over 0.225 to 0.564 V, so it has no crowd at all. The ramp generator holds the
       line with 36 pF of MIM capacitance to VSS (case 23).
     - Project rows ``crowd_error`` (2 mV) and ``crowd_transitions`` (1) at every corner;
       ``threshold_centre_pos`` and ``threshold_centre_neg``.
   * - 22
     - The modes change the unit, and the column had no pins for them.
     - moderate
     - The drawn unit takes the power-down switches, the clamps, the SIGN flop, inverter and latch
       and the new edge comparator in its 9,378 um2, at the same height, so the column's line loads
       stay. The column has PD, PD_RAMP and SIGN0 to SIGN11, edge_seq takes SLEEP and EXT_RAMP and
       drives PD and PD_RAMP, and RAMP works both ways. Every row ran again on the new extraction.
     - Every row of the four configurations.
   * - 23
     - The ramp line followed VDD above the buffer's bandwidth: its 33 pF of PMOS gate had source,
       drain and well on VDD. Supply to RAMP was -5.7 dB at 1 MHz, and a 20 mV supply step between
       a pair's trips changed its width by up to 8.5 mV (fs_hot).
     - serious
     - The line capacitance is nine stacked MIM pairs to VSS (cap_mim_m3_1 under cap_mim_m3_2, 36 pF,
       flat over the ramp), drawn above C_r behind a VSS shield. VBPR has eight 10/10 um decoupling
       gates, so the output source follows VDD. Supply to RAMP is -32.9 dB at 1 MHz (tt, extracted),
       where it was -5.7 dB. What a step still moves comes from the held nodes, which take about
       2.5 mV of a 20 mV step through the unit itself.
     - Project row ``supply_step_error`` (3 mV, every corner) on the ``supply_step`` bench; project
       row ``ramp_supply_rejection`` (-20 dB, every corner) on the ``ramp_gen_psrr`` bench and the
       datasheet's supply-rejection plot. Planted fault ``line_cap_to_vdd`` is caught by
       ``ramp_supply_rejection`` and missed by ``supply_step_error`` (2.60 to 2.89 mV), which stands
       on the pending list.
   * - 24
     - A twelve-unit deck cost about thirty one-unit decks, and CI took 28.8 to 54 minutes.
     - moderate
     - ``flags`` runs one unit a pair (the locked rows' ``pair``), the model bench's search one unit
       a step, and ``column_threshold``, ``supply_step`` and ``outside_ramp`` run ramp_gen with one
       unit and the rest of the line's load. Twelve units stay in ``column_flags``,
       ``column_crowd`` and ``ramp_load``.
     - ``.ci/run`` prints each configuration's time; doc/one-unit-benches.md compares the one-unit
       runs with the twelve-unit runs at tt (same flags, every width change explained).
   * - 25
     - A MOS line capacitor to VSS would keep only 12 to 16 % of its capacitance near 0.15 to 0.2 V
       at ss, where a bright crowd sits.
     - serious
     - No MOS capacitance on the line. The MIM line capacitance is linear, and the buffer's nulling
       resistor grew from 170 to 260 um for the larger load.
     - ``column_crowd`` adds the pair (0.262, 0.198) beside ten units at 0.2 V, at every corner;
       ``ramp_loop`` at RAMP 0.15, 0.4 and 0.7 V.
   * - 26
     - At VREF 0.2 V the edge comparator's input pair is in triode at ff_hot and fs_hot.
     - moderate
     - The load is a low-threshold NMOS mirror of W/L 35 (28/0.8 um) with its second stage to match.
       The pair keeps 0.116 V of V_SD at its trip at VREF 0.2 V at fs_hot and 0.214 V at ff_hot. The
       threshold then fell by about 1.9 mV (the comparator's offset in the unit and the pair's gate
       capacitance both moved), so C_int grew from 26.2 to 26.55 um square to keep it on 60 mV.
     - ``ecomp_dc`` (row ``edge_pair_headroom``); ``column_threshold`` at VREF 0.2, 0.4 and 0.6 V
       at every corner (rows ``threshold_low_*``, ``threshold_centre_*``, ``threshold_high_*``).
   * - 27
     - PD_RAMP as first planned floated vcr, and a generator released 2 us before ramp start would
       start its ramp late.
     - moderate
     - In power-down the reset switch stays on through a NAND of RAMP_START and PD_RAMP, so vcr sits
       at VRAMP_LO. edge_seq changes PD_RAMP only at a conversion boundary and waits five cycles
       after it falls, 11 us before the next ramp start. The generator's current is back within
       0.1 % 6.1 to 6.6 us after PD_RAMP falls (extracted, four corners). RAMP rises to about 0.24 V
       while the generator wakes, inside the idle cycles, where INT_RST holds the integrators and the
       latch is closed. The bench's outside ramp is released as EXT_RAMP falls, before PD_RAMP does.
     - Project row ``outside_flags`` (the twelve pairs, first conversion on an outside ramp, second on
       ramp_gen after the wait) at every corner; ``logic_bench``; ``ramp_gen_standby`` prints the
       recovery.
   * - 28
     - A reset while asleep would write FLAG from a powered-down edge comparator.
     - moderate
     - PD's clamps hold DEC at 0, and PD follows SLEEP while RST_N is low, so a chip that powers up
       asleep stays down and its reset writes FLAG 0.
     - The logic bench's reset from time 0 with SLEEP high; ``standby`` (row ``flag_asleep``, FLAG
       under 5e-8 of VDD at every corner).
   * - 29
     - A plain cascode bias sink has no headroom at the bias pins, and a PMOS series switch cannot
       pass 0.44 V.
     - moderate
     - Both series switches are NMOS. Every bench that powers a unit or ramp_gen down draws its bias
       pins with a wide-swing cascode mirror, which keeps 1.000 uA down to about 0.3 V and prints its
       V_DS margin: 0.129 V or more at every corner.
     - ``standby``, ``column_flags``, ``outside_ramp`` and ``ramp_load`` print the sinks' margins.
   * - 30
     - Right after a fast power-up, a one-edge reset latches FLAG 1 before the bias line settles.
     - minor
     - Datasheet: hold RST_N low until the bias line settles, as after a wake.
     - Documents only; ``power`` starts with VDD up.
