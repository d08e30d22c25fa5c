// Edge threshold of the real-number model by bisection, then the decisions of a synthetic image.
`timescale 1ns / 1ps

module model_bench #(
    parameter real SENSE_PEDESTAL_MV    = 1.2,
    parameter real COMP_A_DELAY_LOW_NS  = 19.1,
    parameter real COMP_A_DELAY_MID_NS  = 69.1,
    parameter real COMP_A_DELAY_HIGH_NS = 106.3,
    parameter real COMP_B_DELAY_LOW_NS  = 19.0,
    parameter real COMP_B_DELAY_MID_NS  = 69.0,
    parameter real COMP_B_DELAY_HIGH_NS = 106.3,
    parameter real XOR_WIDTH_ERROR_NS   = 0.5,
    parameter real INT_GAIN_V_PER_US    = 0.3157,
    parameter real INT_PEDESTAL_MV      = -12.1,
    parameter real INT_COMPLIANCE_V     = 1.124,
    parameter real EDGE_OFFSET_MV       = 4.5,
    parameter real RAMP_START_V         = 0.15,
    parameter real RAMP_STOP_V          = 0.65,
    parameter real RAMP_SLOPE_MV_PER_US = 50.0,
    parameter real VRST_V               = 0.6,
    parameter real VREF_V               = 0.4,
    parameter real COMMON_MODE_V        = 0.4,
    parameter int  IMAGE_PAIRS          = 63
);

    // The threshold is searched at VREF_V and again at each VREF of the sweep, a unit for each
    // polarity. The search window scales with VREF, so it holds at VREF_V whatever the sweep.
    localparam int SWEEP = 3;  // VREF 0.2, 0.4 and 0.6 V
    localparam int SEARCH_UNITS = 2 * (SWEEP + 1);
    localparam int UNITS = SEARCH_UNITS + IMAGE_PAIRS;  // one image row after the search units
    localparam real SEARCH_LOW_MV = 20.0;
    localparam real SEARCH_HIGH_MV = 120.0;
    localparam int SEARCH_STEPS = 16;

    // SEQUENCER AND RAMP
    logic clk = 1'b0, rst_n = 1'b0;
    logic ext_ramp = 1'b0;  // the model's ramp stands for ramp_gen and the bench ramp alike
    logic sleep = 1'b0;
    logic pix_rst, shutter, ramp_start, int_rst, flag_latch, pd_ramp, pd;
    real ramp_v;

    always #500 clk = ~clk;
    initial #1200 rst_n = 1'b1;

    edge_seq sequencer (.clk, .rst_n, .ext_ramp, .sleep, .pix_rst, .shutter, .ramp_start, .int_rst, .flag_latch,
                        .pd_ramp, .pd);

    ramp_model #(.START_V(RAMP_START_V), .STOP_V(RAMP_STOP_V), .SLOPE_MV_PER_US(RAMP_SLOPE_MV_PER_US))
        ramp (.ramp_start, .ramp_v);

    // UNITS
    real light_a [UNITS];
    real light_b [UNITS];
    real offset_a_mv [UNITS];
    real offset_b_mv [UNITS];
    real gain_error_pct [UNITS];
    real edge_offset_mv [UNITS];
    real vref_v [UNITS];
    logic [UNITS-1:0] flag, sign;
    real vrst_v = VRST_V;

    for (genvar unit = 0; unit < UNITS; unit++) begin : units
        real sense_a_v, sense_b_v, vint_v;
        edge_unit_model #(
            .SENSE_PEDESTAL_MV(SENSE_PEDESTAL_MV),
            .COMP_A_DELAY_LOW_NS(COMP_A_DELAY_LOW_NS), .COMP_A_DELAY_MID_NS(COMP_A_DELAY_MID_NS),
            .COMP_A_DELAY_HIGH_NS(COMP_A_DELAY_HIGH_NS),
            .COMP_B_DELAY_LOW_NS(COMP_B_DELAY_LOW_NS), .COMP_B_DELAY_MID_NS(COMP_B_DELAY_MID_NS),
            .COMP_B_DELAY_HIGH_NS(COMP_B_DELAY_HIGH_NS),
            .XOR_WIDTH_ERROR_NS(XOR_WIDTH_ERROR_NS),
            .INT_GAIN_V_PER_US(INT_GAIN_V_PER_US), .INT_PEDESTAL_MV(INT_PEDESTAL_MV),
            .INT_COMPLIANCE_V(INT_COMPLIANCE_V),
            .EDGE_OFFSET_MV(EDGE_OFFSET_MV),
            .RAMP_SLOPE_MV_PER_US(RAMP_SLOPE_MV_PER_US)
        ) model (
            .ramp_v, .vrst_v, .vref_v(vref_v[unit]),
            .light_a_v(light_a[unit]), .light_b_v(light_b[unit]),
            .comp_a_offset_mv(offset_a_mv[unit]), .comp_b_offset_mv(offset_b_mv[unit]),
            .int_gain_error_pct(gain_error_pct[unit]), .edge_offset_mv(edge_offset_mv[unit]),
            .pix_rst, .shutter, .int_rst, .flag_latch, .pd,
            .flag(flag[unit]), .sign(sign[unit]), .sense_a_v, .sense_b_v, .vint_v
        );
    end

    // ONE CONVERSION
    // Levels are set in the last cycles of the conversion before, ahead of exposure.
    // Reset holds FLAG_LATCH high, so its rise during reset does not count.
    task automatic convert();
        do @(posedge flag_latch); while (rst_n !== 1'b1);
        @(negedge flag_latch);
        #1;
    endtask

    task automatic set_pair(int unit, real difference_mv);
        light_a[unit] = COMMON_MODE_V + difference_mv / 2000.0;
        light_b[unit] = COMMON_MODE_V - difference_mv / 2000.0;
    endtask

    // Search unit 2 n + side belongs to set n (VREF_V, then the sweep); side 0 has A above B, side 1
    // B above A.
    function automatic real set_vref_v(int set);
        case (set)
            1: return 0.2;
            2: return 0.4;
            3: return 0.6;
            default: return VREF_V;
        endcase
    endfunction

    function automatic real difference_at(int unit, real difference_mv);
        return (unit % 2 == 0 ? 1.0 : -1.0) * difference_mv * set_vref_v(unit / 2) / VREF_V;
    endfunction

    task automatic search_end(real difference_mv, logic expected);
        for (int unit = 0; unit < SEARCH_UNITS; unit++)
            set_pair(unit, difference_at(unit, difference_mv));
        convert();
        for (int unit = 0; unit < SEARCH_UNITS; unit++)
            if (flag[unit] !== expected) begin
                $display("error: flag %b of search unit %0d at %0.1f mV, expected %b", flag[unit], unit,
                         difference_at(unit, difference_mv), expected);
                $finish;
            end
    endtask

    // THRESHOLD SEARCH
    // Every search unit bisects on its own flag.
    real low_mv [SEARCH_UNITS];
    real high_mv [SEARCH_UNITS];
    real trial_mv [SEARCH_UNITS];

    initial begin : search
        int image;
        int fields, row, column, read_unit;
        real level_a, level_b, draw_a, draw_b, draw_gain, draw_edge;
        string path;

        for (int unit = 0; unit < UNITS; unit++) begin
            light_a[unit] = COMMON_MODE_V;
            light_b[unit] = COMMON_MODE_V;
            offset_a_mv[unit] = 0.0;
            offset_b_mv[unit] = 0.0;
            gain_error_pct[unit] = 0.0;
            edge_offset_mv[unit] = 0.0;
            vref_v[unit] = (unit < SEARCH_UNITS) ? set_vref_v(unit / 2) : VREF_V;
        end

        // The first conversions after reset check both ends of the search.
        search_end(SEARCH_LOW_MV, 1'b0);
        search_end(SEARCH_HIGH_MV, 1'b1);

        for (int unit = 0; unit < SEARCH_UNITS; unit++) begin
            low_mv[unit] = SEARCH_LOW_MV * set_vref_v(unit / 2) / VREF_V;
            high_mv[unit] = SEARCH_HIGH_MV * set_vref_v(unit / 2) / VREF_V;
        end
        repeat (SEARCH_STEPS) begin
            for (int unit = 0; unit < SEARCH_UNITS; unit++) begin
                trial_mv[unit] = (low_mv[unit] + high_mv[unit]) / 2.0;
                set_pair(unit, unit % 2 == 0 ? trial_mv[unit] : -trial_mv[unit]);
            end
            convert();
            for (int unit = 0; unit < SEARCH_UNITS; unit++) begin
                if (flag[unit] === 1'b1)
                    high_mv[unit] = trial_mv[unit];
                else if (flag[unit] === 1'b0)
                    low_mv[unit] = trial_mv[unit];
                else begin
                    $display("error: flag of search unit %0d is %b", unit, flag[unit]);
                    $finish;
                end
            end
        end
        $display("threshold_pos_mv = %.4f", (low_mv[0] + high_mv[0]) / 2.0);
        $display("threshold_neg_mv = %.4f", (low_mv[1] + high_mv[1]) / 2.0);
        for (int set = 1; set <= SWEEP; set++) begin
            $display("threshold_pos_mv_vref0p%0d = %.4f", 2 * set, (low_mv[2 * set] + high_mv[2 * set]) / 2.0);
            $display("threshold_neg_mv_vref0p%0d = %.4f", 2 * set,
                     (low_mv[2 * set + 1] + high_mv[2 * set + 1]) / 2.0);
        end

        // IMAGE
        // Each line of the file is one unit: row, column, both light levels and its four mismatch
        // draws. One image row is converted at a time, each pair by its own unit.
        if ($value$plusargs("image=%s", path)) begin
            image = $fopen(path, "r");
            if (image == 0) begin
                $display("error: cannot open %s", path);
                $finish;
            end
            while (!$feof(image)) begin
                read_unit = 0;
                while (read_unit < IMAGE_PAIRS) begin
                    fields = $fscanf(image, "%d %d %f %f %f %f %f %f\n", row, column,
                                     level_a, level_b, draw_a, draw_b, draw_gain, draw_edge);
                    if (fields != 8 || column != read_unit) begin
                        $display("error: %s: a line of row %0d holds %0d fields or is out of order",
                                 path, row, fields);
                        $finish;
                    end
                    light_a[read_unit + SEARCH_UNITS] = level_a;
                    light_b[read_unit + SEARCH_UNITS] = level_b;
                    offset_a_mv[read_unit + SEARCH_UNITS] = draw_a;
                    offset_b_mv[read_unit + SEARCH_UNITS] = draw_b;
                    gain_error_pct[read_unit + SEARCH_UNITS] = draw_gain;
                    edge_offset_mv[read_unit + SEARCH_UNITS] = draw_edge;
                    read_unit++;
                end
                convert();
                for (int unit = 0; unit < IMAGE_PAIRS; unit++)
                    $display("decision %0d %0d %b", row, unit, flag[unit + SEARCH_UNITS]);
            end
            $fclose(image);
        end
        $display("model bench done");
        $finish;
    end

endmodule
