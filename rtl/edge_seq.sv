// Conversion sequencer of the pixel-pair edge unit, one conversion every 20 clock cycles.
`timescale 1ns / 1ps

module edge_seq (
    input  logic clk,
    input  logic rst_n,
    input  logic ext_ramp,    // column runs from an outside ramp
    input  logic sleep,       // units and ramp generator down between conversions
    output logic pix_rst,     // sense nodes to VRST
    output logic shutter,     // photodiode on the sense node
    output logic ramp_start,  // ramp generator runs
    output logic int_rst,     // integrator shorted
    output logic flag_latch,  // edge latch transparent
    output logic pd_ramp,     // ramp generator down, RAMP left to the outside ramp
    output logic pd           // units down, FLAG and SIGN held
);

    localparam logic [4:0] LAST_CYCLE = 5'd19;
    localparam logic [2:0] IDLE_CYCLES = 3'd5;

    logic [4:0] cycle, cycle_before;
    logic [2:0] idle_left;
    logic boundary, wakes, sleeping, hold;
    logic pix_rst_q, shutter_q, ramp_start_q, int_rst_q, flag_latch_q, ext_ramp_q, asleep_q;
    logic follow_q;  // PD still follows SLEEP, as in reset

    // CONVERSION BOUNDARY
    // EXT_RAMP and SLEEP are sampled only on an edge that would start cycle 0, so PD and PD_RAMP never
    // change inside a conversion. While SLEEP is high every edge is such an edge and no conversion
    // starts. When a unit or the generator wakes, the counter stays on the last cycle for five more
    // cycles: a bias line needs 11 us to slew and settle before the ramp starts. The edge that ends
    // those idle cycles would start cycle 0 too, so it samples both inputs again.
    assign boundary     = cycle == LAST_CYCLE && idle_left == 3'd0;
    assign sleeping     = boundary && sleep;
    assign wakes        = boundary && !sleep && (asleep_q || (ext_ramp_q && !ext_ramp));
    assign hold         = wakes || sleeping || idle_left != 3'd0;
    assign cycle_before = hold ? LAST_CYCLE - 5'd1 : cycle;

    // CYCLE COUNTER AND OUTPUTS
    // Reset parks the counter on the last cycle, so the first edge after reset starts cycle 0, and
    // holds the latch transparent with the integrator shorted, so FLAG is written 0. Each output is
    // registered on the edge that enters its cycles, so it is decoded from the cycle before them. An
    // idle cycle repeats the levels of the last cycle, so the edge into it decodes cycle 18.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cycle        <= LAST_CYCLE;
            idle_left    <= 3'd0;
            pix_rst_q    <= 1'b1;
            shutter_q    <= 1'b1;
            ramp_start_q <= 1'b0;
            int_rst_q    <= 1'b1;
            flag_latch_q <= 1'b1;
            ext_ramp_q   <= 1'b0;
            asleep_q     <= 1'b0;
            follow_q     <= 1'b1;
        end else begin
            cycle        <= hold ? LAST_CYCLE : (cycle == LAST_CYCLE) ? 5'd0 : cycle + 5'd1;
            idle_left    <= wakes ? IDLE_CYCLES - 3'd1
                          : (idle_left != 3'd0) ? idle_left - 3'd1 : 3'd0;
            pix_rst_q    <= cycle_before == LAST_CYCLE || cycle_before == 5'd0;
            shutter_q    <= cycle_before == LAST_CYCLE || cycle_before <= 5'd4;
            ramp_start_q <= cycle_before >= 5'd5 && cycle_before <= 5'd16;
            int_rst_q    <= cycle_before == LAST_CYCLE || cycle_before <= 5'd4
                            || cycle_before == 5'd17 || cycle_before == 5'd18;
            flag_latch_q <= cycle_before == 5'd16;
            follow_q     <= follow_q && sleep && !asleep_q;
            if (boundary) begin
                ext_ramp_q <= ext_ramp;
                asleep_q   <= sleep;
            end
        end
    end

    // RESET OVERRIDE
    // A reset held low from power-up gives the flops no edge until the first clock, so the reset
    // levels are also forced past them. FLAG is then written 0 before the clock starts.
    // In reset, and up to the first edge after it, PD follows SLEEP, so a chip that powers up asleep
    // stays down; its edge comparators then hold DEC at 0, so FLAG is still written 0. follow_q keeps
    // PD on SLEEP for one edge more, until asleep_q holds it: a handover on the edge that loads asleep_q
    // would hang PD on two flops switching together and could glitch it low.
    // A SLEEP that falls inside a reset, or before the first edge after it, is followed at once, and
    // that edge starts cycle 0 with no idle cycles, as it does after EXT_RAMP. Such a reset must last
    // five cycles past the fall to give the bias lines 11 us before the first ramp start.
    assign pix_rst    = pix_rst_q | ~rst_n;
    assign shutter    = shutter_q | ~rst_n;
    assign ramp_start = ramp_start_q & rst_n;
    assign int_rst    = int_rst_q | ~rst_n;
    assign flag_latch = flag_latch_q | ~rst_n;
    assign pd         = rst_n ? asleep_q | (sleep & follow_q) : sleep;
    assign pd_ramp    = pd | (ext_ramp_q & rst_n);

endmodule
