// Self-checking bench of the conversion sequencer driving twelve real-number edge units.
`timescale 1ns / 1ps

module edge_seq_tb;

    localparam int UNITS = 12;
    localparam int LAST_CYCLE = 19;
    localparam int LATCH_CYCLE = 17;
    localparam real VRST_V = 0.6;
    localparam real VREF_V = 0.4;
    localparam real EDGE_THRESHOLD_V = 0.060;

    // Declared low, so rst_n has no event at time 0 and only the reset override can set the outputs
    // before the first clock edge.
    logic clk = 1'b0;
    logic rst_n = 1'b0;

    logic pix_rst, shutter, ramp_start, int_rst, flag_latch;
    real ramp_v;

    always #500 clk = ~clk;

    // SEQUENCER AND RAMP
    edge_seq sequencer (.clk, .rst_n, .pix_rst, .shutter, .ramp_start, .int_rst, .flag_latch);

    ramp_model ramp (.ramp_start, .ramp_v);

    // UNITS
    real light_a [UNITS] = '{0.2, 0.4, 0.6, 0.23, 0.57, 0.29, 0.6, 0.2, 0.51, 0.4, 0.4, 0.6};
    real light_b [UNITS] = '{0.2, 0.4, 0.6, 0.2, 0.6, 0.2, 0.51, 0.29, 0.6, 0.2, 0.6, 0.4};
    real vrst_v = VRST_V, vref_v = VREF_V;
    real no_mismatch = 0.0;
    logic [UNITS-1:0] flag;

    for (genvar unit = 0; unit < UNITS; unit++) begin : units
        real sense_a_v, sense_b_v, vint_v;
        edge_unit_model model (
            .ramp_v, .vrst_v, .vref_v,
            .light_a_v(light_a[unit]), .light_b_v(light_b[unit]),
            .comp_a_offset_mv(no_mismatch), .comp_b_offset_mv(no_mismatch),
            .int_gain_error_pct(no_mismatch), .edge_offset_mv(no_mismatch),
            .pix_rst, .shutter, .int_rst, .flag_latch,
            .flag(flag[unit]), .sense_a_v, .sense_b_v, .vint_v
        );
    end

    // REFERENCE SEQUENCE
    // The expected cycle follows the bench's own clock and reset, never the sequencer's outputs,
    // so a broken sequencer cannot move or skip a check. A cycle of -1 means reset levels.
    int cycle = -1;
    bit latched = 1'b0;  // a latch cycle has begun since the last reset

    always @(posedge clk)
        if (rst_n === 1'b1) begin
            cycle = (cycle < 0 || cycle == LAST_CYCLE) ? 0 : cycle + 1;
            if (cycle == LATCH_CYCLE)
                latched = 1'b1;
        end

    always @(negedge rst_n) begin
        cycle = -1;
        latched = 1'b0;
    end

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
    endfunction

    // FLAG is written 0 in reset and holds it until the first latch cycle after reset.
    function automatic void check_flags();
        for (int unit = 0; unit < UNITS; unit++)
            expect_bit($sformatf("flag[%0d]", unit), latched ? pair_flag(unit) : 1'b0, flag[unit]);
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

    // The reset levels must appear at once; FLAG is checked with the rest at the next edge.
    always @(negedge rst_n) begin
        #1;
        check_outputs();
    end

    // RESET SCHEDULE
    // Every reset is asserted and released between clock edges.
    initial begin
        $timeformat(-9, 0, "ns", 0);

        // reset held from power-up, known levels before the first clock edge
        #1 check_outputs();
        #99 check_outputs();
        check_flags();
        #2200 rst_n = 1'b1;
        repeat (20 * 32) @(posedge clk);

        // reset in cycle 10 of a ramp, held over three edges
        repeat (11) @(posedge clk);
        #300 rst_n = 1'b0;
        #3400 rst_n = 1'b1;
        repeat (20 * 5) @(posedge clk);

        // short reset inside the latch cycle, with no clock edge in it
        repeat (18) @(posedge clk);
        #200 rst_n = 1'b0;
        #400 rst_n = 1'b1;
        repeat (20 * 5) @(posedge clk);

        #700;
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
