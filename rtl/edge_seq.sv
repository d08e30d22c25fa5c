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

    // CYCLE COUNTER AND OUTPUTS
    // Reset parks the counter on the last cycle, so the first edge after reset starts cycle 0, and
    // holds the latch transparent with the integrator shorted, so FLAG is written 0. Each output is
    // registered on the edge that enters its cycles, so it is decoded from the cycle before them.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cycle      <= LAST_CYCLE;
            pix_rst    <= 1'b1;
            shutter    <= 1'b1;
            ramp_start <= 1'b0;
            int_rst    <= 1'b1;
            flag_latch <= 1'b1;
        end else begin
            cycle      <= (cycle == LAST_CYCLE) ? 5'd0 : cycle + 5'd1;
            pix_rst    <= cycle == LAST_CYCLE || cycle == 5'd0;
            shutter    <= cycle == LAST_CYCLE || cycle <= 5'd4;
            ramp_start <= cycle >= 5'd5 && cycle <= 5'd16;
            int_rst    <= cycle == LAST_CYCLE || cycle <= 5'd4 || cycle == 5'd17 || cycle == 5'd18;
            flag_latch <= cycle == 5'd16;
        end
    end

endmodule
