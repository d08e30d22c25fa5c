// Conversion sequencer of the pixel-pair edge unit, one conversion every 20 clock cycles.
`timescale 1ns / 1ps

module edge_seq (
    input  logic clk,
    input  logic rst_n,
    output logic pix_rst,     // sense nodes to VRST
    output logic shutter,     // photodiode on the sense node
    output logic ramp_start,  // ramp generator runs
    output logic int_rst,     // integrator shorted
    output logic flag_latch   // edge latch transparent
);

    localparam logic [4:0] LAST_CYCLE = 5'd19;

    logic [4:0] cycle;
    logic pix_rst_q, shutter_q, ramp_start_q, int_rst_q, flag_latch_q;

    // CYCLE COUNTER AND OUTPUTS
    // Reset parks the counter on the last cycle, so the first edge after reset starts cycle 0, and
    // holds the latch transparent with the integrator shorted, so FLAG is written 0. Each output is
    // registered on the edge that enters its cycles, so it is decoded from the cycle before them.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cycle      <= LAST_CYCLE;
            pix_rst_q    <= 1'b1;
            shutter_q    <= 1'b1;
            ramp_start_q <= 1'b0;
            int_rst_q    <= 1'b1;
            flag_latch_q <= 1'b1;
        end else begin
            cycle        <= (cycle == LAST_CYCLE) ? 5'd0 : cycle + 5'd1;
            pix_rst_q    <= cycle == LAST_CYCLE || cycle == 5'd0;
            shutter_q    <= cycle == LAST_CYCLE || cycle <= 5'd4;
            ramp_start_q <= cycle >= 5'd5 && cycle <= 5'd16;
            int_rst_q    <= cycle == LAST_CYCLE || cycle <= 5'd4 || cycle == 5'd17 || cycle == 5'd18;
            flag_latch_q <= cycle == 5'd16;
        end
    end

    // RESET OVERRIDE
    // A reset held low from power-up gives the flops no edge until the first clock, so the reset
    // levels are also forced past them. FLAG is then written 0 before the clock starts.
    assign pix_rst    = pix_rst_q | ~rst_n;
    assign shutter    = shutter_q | ~rst_n;
    assign ramp_start = ramp_start_q & rst_n;
    assign int_rst    = int_rst_q | ~rst_n;
    assign flag_latch = flag_latch_q | ~rst_n;

endmodule
