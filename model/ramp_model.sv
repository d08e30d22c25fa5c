// Bench ramp generator: a stepped real ramp started by RAMP_START and returned when it falls.
`timescale 1ns / 1ps

module ramp_model #(
    parameter real START_V          = 0.15,
    parameter real STOP_V           = 0.65,
    parameter real SLOPE_MV_PER_US  = 50.0,
    parameter real STEP_NS          = 10.0
) (
    input  logic ramp_start,
    output real  ramp_v
);

    initial ramp_v = START_V;

    always begin
        wait (ramp_start === 1'b1);
        #(STEP_NS);
        if (ramp_start === 1'b1)
            ramp_v = (ramp_v + SLOPE_MV_PER_US * STEP_NS * 1e-6 < STOP_V)
                     ? ramp_v + SLOPE_MV_PER_US * STEP_NS * 1e-6 : STOP_V;
    end

    always @(negedge ramp_start) ramp_v = START_V;

endmodule
