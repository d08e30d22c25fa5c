// Self-checking bench of the conversion sequencer driving twelve real-number edge units.
`timescale 1ns / 1ps

module edge_seq_tb;

    localparam int UNITS = 12;
    localparam int LAST_CYCLE = 19;
    localparam int LATCH_CYCLE = 17;
    localparam int IDLE_CYCLES = 5;
    localparam real VRST_V = 0.6;
    localparam real VREF_V = 0.4;
    localparam real EDGE_THRESHOLD_V = 0.060;

    // Declared with their levels, so rst_n, ext_ramp and sleep have no event at time 0 and only the
    // reset override can set the outputs before the first clock edge. The chip powers up asleep.
    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic ext_ramp = 1'b1;
    logic sleep = 1'b1;

    logic pix_rst, shutter, ramp_start, int_rst, flag_latch, pd_ramp, pd;
    real ramp_v;

    always #500 clk = ~clk;

    // SEQUENCER AND RAMP
    edge_seq sequencer (.clk, .rst_n, .ext_ramp, .sleep, .pix_rst, .shutter, .ramp_start, .int_rst,
                        .flag_latch, .pd_ramp, .pd);

    ramp_model ramp (.ramp_start, .ramp_v);

    // UNITS
    real light_a [UNITS] = '{0.2, 0.4, 0.6, 0.23, 0.57, 0.29, 0.6, 0.2, 0.51, 0.4, 0.4, 0.6};
    real light_b [UNITS] = '{0.2, 0.4, 0.6, 0.2, 0.6, 0.2, 0.51, 0.29, 0.6, 0.2, 0.6, 0.4};
    real vrst_v = VRST_V, vref_v = VREF_V;
    real no_mismatch = 0.0;
    logic [UNITS-1:0] flag, sign;
    bit swapped = 1'b0;  // each unit sees B's light on A and A's on B

    for (genvar unit = 0; unit < UNITS; unit++) begin : units
        real sense_a_v, sense_b_v, vint_v, level_a, level_b;
        assign level_a = swapped ? light_b[unit] : light_a[unit];
        assign level_b = swapped ? light_a[unit] : light_b[unit];
        edge_unit_model model (
            .ramp_v, .vrst_v, .vref_v,
            .light_a_v(level_a), .light_b_v(level_b),
            .comp_a_offset_mv(no_mismatch), .comp_b_offset_mv(no_mismatch),
            .int_gain_error_pct(no_mismatch), .edge_offset_mv(no_mismatch),
            .pix_rst, .shutter, .int_rst, .flag_latch, .pd,
            .flag(flag[unit]), .sign(sign[unit]), .sense_a_v, .sense_b_v, .vint_v
        );
    end

    // REFERENCE SEQUENCE
    // The expected cycle follows the bench's own clock, reset, ext_ramp and sleep, never the
    // sequencer's outputs, so a broken sequencer cannot move or skip a check. A cycle of -1 means reset
    // levels. An idle cycle, and every cycle asleep, repeats the levels of the last cycle.
    int cycle = -1;
    int idle = 0;             // idle cycle under way, 1 to IDLE_CYCLES, or 0
    bit asleep = 1'b0;        // SLEEP as sampled at the last boundary
    bit outside = 1'b0;       // EXT_RAMP as sampled at the last boundary
    bit started = 1'b0;       // an edge has come since the last reset
    bit latched = 1'b0;       // a latch cycle has begun since the last reset
    bit latched_swapped;      // the lights of that latch cycle

    always @(posedge clk)
        if (rst_n === 1'b1) begin
            if (idle > 0 && idle < IDLE_CYCLES)
                idle++;
            else if (cycle < 0 || cycle == LAST_CYCLE) begin
                idle = (!sleep && (asleep || (outside && !ext_ramp))) ? 1 : 0;
                asleep = sleep;
                outside = ext_ramp;
                cycle = (idle > 0 || asleep) ? LAST_CYCLE : 0;
            end else
                cycle++;
            started = 1'b1;
            if (cycle == LATCH_CYCLE) begin
                latched = 1'b1;
                latched_swapped = swapped;
            end
        end

    always @(negedge rst_n) begin
        cycle = -1;
        idle = 0;
        asleep = 1'b0;
        outside = 1'b0;
        started = 1'b0;
        latched = 1'b0;
    end

    // In reset and up to the first edge after it, PD follows SLEEP.
    function automatic logic pd_expected();
        return (rst_n === 1'b1 && started) ? asleep : sleep;
    endfunction

    // {pix_rst, shutter, ramp_start, int_rst, flag_latch}
    function automatic logic [4:0] table_row(int at_cycle);
        if (at_cycle < 0) return 5'b11011;
        if (at_cycle <= 1) return 5'b11010;
        if (at_cycle <= 5) return 5'b01010;
        if (at_cycle <= 16) return 5'b00100;
        if (at_cycle == LATCH_CYCLE) return 5'b00101;
        return 5'b00010;
    endfunction

    function automatic logic pair_flag(int unit);
        real difference;
        difference = light_a[unit] - light_b[unit];
        return (difference > EDGE_THRESHOLD_V || difference < -EDGE_THRESHOLD_V);
    endfunction

    // CHECKS
    int checks = 0;
    int failures = 0;

    function automatic void expect_bit(string name, logic expected, logic got);
        checks++;
        if (got !== expected) begin
            failures++;
            $display("FAIL %t %s expected %b got %b", $realtime, name, expected, got);
        end
    endfunction

    function automatic void check_outputs();
        logic [4:0] row;
        row = table_row(cycle);
        expect_bit("pix_rst", row[4], pix_rst);
        expect_bit("shutter", row[3], shutter);
        expect_bit("ramp_start", row[2], ramp_start);
        expect_bit("int_rst", row[1], int_rst);
        expect_bit("flag_latch", row[0], flag_latch);
        expect_bit("pd", pd_expected(), pd);
        expect_bit("pd_ramp", pd_expected() || (rst_n === 1'b1 && outside), pd_ramp);
    endfunction

    // FLAG is written 0 in reset and holds it until the first latch cycle after reset. SIGN is
    // checked wherever FLAG is 1, against the lights of the last latch cycle, so a conversion while
    // asleep after the lights were swapped shows up.
    function automatic void check_flags();
        logic expected, brighter_b;
        for (int unit = 0; unit < UNITS; unit++) begin
            expected = latched ? pair_flag(unit) : 1'b0;
            expect_bit($sformatf("flag[%0d]", unit), expected, flag[unit]);
            if (expected) begin
                brighter_b = latched_swapped ? light_b[unit] > light_a[unit] : light_a[unit] > light_b[unit];
                expect_bit($sformatf("sign[%0d]", unit), brighter_b, sign[unit]);
            end
        end
    endfunction

    // Right after each rising edge and in the middle of every cycle.
    always @(posedge clk) begin
        #1;
        check_outputs();
        check_flags();
        #499;
        check_outputs();
        check_flags();
    end

    // The reset levels must appear at once and hold from release to the next edge; FLAG is checked
    // with the rest at the next edge. A change of SLEEP is checked 1 ns later as well, so PD must
    // follow it at once in reset and wait for a boundary after it.
    always @(rst_n, sleep) begin
        #1;
        check_outputs();
    end

    // SCHEDULE
    // Every reset and every change of ext_ramp, sleep or the lights falls between clock edges.
    task automatic run_to_cycle(int target);
        do begin
            @(posedge clk);
            #300;
        end while (cycle != target || idle != 0);
    endtask

    task automatic run_to_idle(int target);
        do begin
            @(posedge clk);
            #300;
        end while (idle != target);
    endtask

    initial begin
        $timeformat(-9, 0, "ns", 0);

        // reset held from power-up, asleep with ext_ramp high, known levels before the first clock
        // edge with PD and PD_RAMP high and FLAG 0
        #1 check_outputs();
        #99 check_outputs();
        check_flags();
        #2200 rst_n = 1'b1;
        repeat (12) @(posedge clk);

        // wake with ext_ramp high: PD falls and PD_RAMP holds, five idle cycles, then conversions
        #300 sleep = 1'b0;
        repeat (20 * 3) @(posedge clk);

        // ext_ramp falls in cycle 12, pd_ramp falls at the boundary with five idle cycles
        run_to_cycle(12);
        ext_ramp = 1'b0;
        repeat (20 * 32) @(posedge clk);

        // reset in cycle 10 of a ramp, held over three edges
        run_to_cycle(10);
        rst_n = 1'b0;
        #3400 rst_n = 1'b1;
        repeat (20 * 5) @(posedge clk);

        // short reset inside the latch cycle, with no clock edge in it
        run_to_cycle(LATCH_CYCLE);
        rst_n = 1'b0;
        #400 rst_n = 1'b1;
        repeat (20 * 5) @(posedge clk);

        // ext_ramp rises in cycle 8, pd_ramp waits for the boundary
        run_to_cycle(8);
        ext_ramp = 1'b1;
        repeat (20 * 4) @(posedge clk);

        // ext_ramp low from cycle 3 to cycle 12 with pd_ramp high, no change at the boundary
        run_to_cycle(3);
        ext_ramp = 1'b0;
        run_to_cycle(12);
        ext_ramp = 1'b1;
        repeat (20 * 2) @(posedge clk);

        // reset in cycle 10 with pd_ramp high, held over three edges, ext_ramp still high
        run_to_cycle(10);
        rst_n = 1'b0;
        #3400 rst_n = 1'b1;
        repeat (20 * 3) @(posedge clk);

        // reset with pd_ramp high and ext_ramp falling inside it, no idle cycles after it
        run_to_cycle(4);
        rst_n = 1'b0;
        #1000 ext_ramp = 1'b0;
        #1400 rst_n = 1'b1;
        repeat (20 * 3) @(posedge clk);

        // ext_ramp high from cycle 3 to cycle 9 with pd_ramp low, no change at the boundary
        run_to_cycle(3);
        ext_ramp = 1'b1;
        run_to_cycle(9);
        ext_ramp = 1'b0;
        repeat (20 * 2) @(posedge clk);

        // pd_ramp high for one conversion, then its fall and the idle cycles
        run_to_cycle(15);
        ext_ramp = 1'b1;
        run_to_cycle(15);
        ext_ramp = 1'b0;

        // ext_ramp rises in the second idle cycle, pd_ramp rises as the idle cycles end
        run_to_idle(2);
        ext_ramp = 1'b1;
        repeat (20 * 2) @(posedge clk);

        // reset in the third idle cycle, the first edge after it starts cycle 0
        run_to_cycle(12);
        ext_ramp = 1'b0;
        run_to_idle(3);
        rst_n = 1'b0;
        #1400 rst_n = 1'b1;
        repeat (20 * 3) @(posedge clk);

        // SLEEP rises in the last cycle; the lights are swapped while asleep, which FLAG and SIGN must
        // not show, and the first conversion after the wake takes them
        run_to_cycle(LAST_CYCLE);
        sleep = 1'b1;
        repeat (4) @(posedge clk);
        #300 swapped = 1'b1;
        repeat (6) @(posedge clk);
        #300 sleep = 1'b0;
        repeat (20 * 3) @(posedge clk);

        // SLEEP rises in cycle 8 and takes effect at the boundary
        run_to_cycle(8);
        sleep = 1'b1;
        run_to_cycle(LAST_CYCLE);
        repeat (4) @(posedge clk);
        #300 swapped = 1'b0;
        #1000 sleep = 1'b0;
        repeat (20 * 2) @(posedge clk);

        // a SLEEP pulse from cycle 3 to cycle 12 has no effect
        run_to_cycle(3);
        sleep = 1'b1;
        run_to_cycle(12);
        sleep = 1'b0;
        repeat (20 * 2) @(posedge clk);

        // SLEEP rises in the second idle cycle after a wake and takes effect as they end
        run_to_cycle(LAST_CYCLE);
        sleep = 1'b1;
        repeat (3) @(posedge clk);
        #300 sleep = 1'b0;
        run_to_idle(2);
        sleep = 1'b1;
        repeat (8) @(posedge clk);
        #300 sleep = 1'b0;
        repeat (20 * 2) @(posedge clk);

        // a SLEEP pulse inside the idle cycles has no effect
        run_to_cycle(LAST_CYCLE);
        sleep = 1'b1;
        repeat (3) @(posedge clk);
        #300 sleep = 1'b0;
        run_to_idle(2);
        sleep = 1'b1;
        run_to_idle(4);
        sleep = 1'b0;
        repeat (20 * 2) @(posedge clk);

        // ext_ramp rises while asleep and holds PD_RAMP past the wake; it falls in cycle 12, and
        // PD_RAMP falls at the boundary with five idle cycles
        run_to_cycle(LAST_CYCLE);
        sleep = 1'b1;
        repeat (3) @(posedge clk);
        #300 ext_ramp = 1'b1;
        repeat (3) @(posedge clk);
        #300 sleep = 1'b0;
        repeat (20 * 2) @(posedge clk);
        run_to_cycle(12);
        ext_ramp = 1'b0;
        repeat (20 * 2) @(posedge clk);

        // ext_ramp falls while asleep, so PD and PD_RAMP fall together at the wake
        run_to_cycle(LAST_CYCLE);
        sleep = 1'b1;
        ext_ramp = 1'b1;
        repeat (3) @(posedge clk);
        #300 ext_ramp = 1'b0;
        repeat (3) @(posedge clk);
        #300 sleep = 1'b0;
        repeat (20 * 2) @(posedge clk);

        // wake on the outside ramp, ext_ramp falls in the third idle cycle, five more idle cycles
        run_to_cycle(LAST_CYCLE);
        sleep = 1'b1;
        ext_ramp = 1'b1;
        repeat (3) @(posedge clk);
        #300 sleep = 1'b0;
        run_to_idle(3);
        ext_ramp = 1'b0;
        repeat (20 * 2) @(posedge clk);

        // on the outside ramp, SLEEP rises and ext_ramp falls in cycle 10: PD_RAMP stays high
        // until the wake
        run_to_cycle(5);
        ext_ramp = 1'b1;
        run_to_cycle(10);
        run_to_cycle(10);
        sleep = 1'b1;
        ext_ramp = 1'b0;
        repeat (14) @(posedge clk);
        #300 sleep = 1'b0;
        repeat (20 * 2) @(posedge clk);

        // reset while asleep, held over three edges: PD stays high, FLAG is written 0, and the wake
        // after it has five idle cycles
        run_to_cycle(LAST_CYCLE);
        sleep = 1'b1;
        repeat (3) @(posedge clk);
        #300 rst_n = 1'b0;
        #3400 rst_n = 1'b1;
        repeat (3) @(posedge clk);
        #300 swapped = 1'b1;
        sleep = 1'b0;
        repeat (20 * 3) @(posedge clk);

        // SLEEP falls inside a reset while asleep: PD follows at once, and the first edge after the
        // release starts cycle 0 with no idle cycles
        run_to_cycle(LAST_CYCLE);
        sleep = 1'b1;
        repeat (3) @(posedge clk);
        #300 rst_n = 1'b0;
        #1000 sleep = 1'b0;
        #1400 rst_n = 1'b1;
        repeat (20 * 2) @(posedge clk);

        // SLEEP falls between the release and the first edge, which starts cycle 0
        run_to_cycle(LAST_CYCLE);
        sleep = 1'b1;
        repeat (3) @(posedge clk);
        #300 rst_n = 1'b0;
        #1400 rst_n = 1'b1;
        #200 sleep = 1'b0;
        repeat (20 * 2) @(posedge clk);

        // SLEEP rises inside a reset in cycle 10: PD follows at once, and the first edge samples it
        run_to_cycle(10);
        rst_n = 1'b0;
        #1000 sleep = 1'b1;
        #1400 rst_n = 1'b1;
        repeat (6) @(posedge clk);
        #300 swapped = 1'b0;
        sleep = 1'b0;
        repeat (20 * 2) @(posedge clk);

        // short reset while asleep with no clock edge in it
        run_to_cycle(LAST_CYCLE);
        sleep = 1'b1;
        repeat (3) @(posedge clk);
        #300 rst_n = 1'b0;
        #400 rst_n = 1'b1;
        repeat (4) @(posedge clk);
        #300 sleep = 1'b0;
        repeat (20 * 2) @(posedge clk);

        #700;
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
