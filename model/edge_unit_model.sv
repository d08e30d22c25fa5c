// Real-number model of one pixel-pair edge unit, from held sense levels to the latched flag.
`timescale 1ns / 1ps

module edge_unit_model #(
    // Defaults are the extracted unit's at tt, as the model bench measured them.
    parameter real SENSE_PEDESTAL_MV    = 1.2,     // reset level below VRST
    parameter real COMP_A_DELAY_LOW_NS  = 19.1,    // trip delay at 0.2 V, systematic offset included
    parameter real COMP_A_DELAY_MID_NS  = 69.1,    // at 0.4 V
    parameter real COMP_A_DELAY_HIGH_NS = 106.3,   // at 0.6 V
    parameter real COMP_B_DELAY_LOW_NS  = 19.0,
    parameter real COMP_B_DELAY_MID_NS  = 69.0,
    parameter real COMP_B_DELAY_HIGH_NS = 106.3,
    parameter real XOR_WIDTH_ERROR_NS   = 0.5,     // XOR pulse less the trip-time difference
    parameter real INT_GAIN_V_PER_US    = 0.3157,  // I_int / C_int
    parameter real INT_PEDESTAL_MV      = -12.1,   // V_int of a zero-width pulse
    parameter real INT_COMPLIANCE_V     = 1.124,   // highest V_int the source can reach
    parameter real EDGE_OFFSET_MV       = 4.5,     // V_int - VREF at the edge comparator's trip
    parameter real RAMP_SLOPE_MV_PER_US = 50.0     // ramp that the delays were measured on
) (
    input  real  ramp_v,
    input  real  vrst_v,
    input  real  vref_v,
    input  real  light_a_v,          // level each pixel falls to during exposure
    input  real  light_b_v,
    input  real  comp_a_offset_mv,   // mismatch of this instance
    input  real  comp_b_offset_mv,
    input  real  int_gain_error_pct,
    input  real  edge_offset_mv,
    input  logic pix_rst,
    input  logic shutter,
    input  logic int_rst,
    input  logic flag_latch,
    input  logic pd,                 // power-down: DEC at 0, FLAG and SIGN held
    output logic flag,
    output logic sign,               // pixel A held above B, defined where FLAG is 1
    output real  sense_a_v,
    output real  sense_b_v,
    output real  vint_v
);

    // Every block below also runs once at 1 ps, so that no result depends on the order in which the
    // processes started at time 0.
    logic settle = 1'b0;
    initial #0.001 settle = 1'b1;

    // SENSE NODES
    // Reset pulls the node to VRST less the pedestal, exposure lets it fall to its light level, and
    // the node then holds while the shutter is open.
    function automatic real exposed(real sense, real light);
        return (light < sense) ? light : sense;
    endfunction

    always @(pix_rst, shutter, vrst_v, light_a_v, light_b_v, settle) begin
        if (pix_rst === 1'b1) begin
            sense_a_v = vrst_v - SENSE_PEDESTAL_MV / 1000.0;
            sense_b_v = vrst_v - SENSE_PEDESTAL_MV / 1000.0;
        end else if (shutter === 1'b1) begin
            sense_a_v = exposed(sense_a_v, light_a_v);
            sense_b_v = exposed(sense_b_v, light_b_v);
        end
    end

    // PIXEL COMPARATORS
    // Each output is high while RAMP is below its sense level. A trip is dated where the ramp crossed
    // the level between two of its samples, so the ramp may be stepped coarsely.
    function automatic real delay_ns(real level, real low, real mid, real high);
        real u;
        u = (level - 0.4) / 0.2;
        return mid + u * (high - low) / 2.0 + u * u * ((high + low) / 2.0 - mid);
    endfunction

    logic pwm_a = 1'b1, pwm_b = 1'b1;
    logic above_a = 1'b0, above_b = 1'b0;
    logic resting = 1'b0;  // powered down since the last evaluation
    real  ramp_last_v = 0.0;
    realtime ramp_last_t = 0;

    function automatic real lag_ns(real level);
        if ((ramp_v - level) * (ramp_last_v - level) < 0.0 && $realtime > ramp_last_t)
            return ($realtime - ramp_last_t) * (ramp_v - level) / (ramp_v - ramp_last_v);
        return 0.0;
    endfunction

    // A negative delay is a trip ahead of the ramp's crossing, from the comparator's systematic
    // offset at that level, so it lowers the trip level by the ramp's travel in that time.
    function automatic real early_v(real delay);
        return (delay < 0.0) ? delay * RAMP_SLOPE_MV_PER_US * 1e-6 : 0.0;
    endfunction

    // In power-down both outputs rest high, as below the ramp, so the sign flop sees no edge.
    always @(ramp_v, sense_a_v, sense_b_v, comp_a_offset_mv, comp_b_offset_mv, pd, settle) begin : compare
        real delay_a, delay_b, trip_a, trip_b, wait_a, wait_b;
        if (pd !== 1'b0) begin
            resting = 1'b1;
            pwm_a <= (pd === 1'b1) ? 1'b1 : 1'bx;
            pwm_b <= (pd === 1'b1) ? 1'b1 : 1'bx;
        end else begin
            delay_a = delay_ns(sense_a_v, COMP_A_DELAY_LOW_NS, COMP_A_DELAY_MID_NS, COMP_A_DELAY_HIGH_NS);
            delay_b = delay_ns(sense_b_v, COMP_B_DELAY_LOW_NS, COMP_B_DELAY_MID_NS, COMP_B_DELAY_HIGH_NS);
            trip_a = sense_a_v + comp_a_offset_mv / 1000.0 + early_v(delay_a);
            trip_b = sense_b_v + comp_b_offset_mv / 1000.0 + early_v(delay_b);
            if (resting) begin
                resting = 1'b0;
                above_a = ramp_v >= trip_a;
                above_b = ramp_v >= trip_b;
                pwm_a <= !above_a;
                pwm_b <= !above_b;
            end
            if ((ramp_v >= trip_a) != above_a) begin
                above_a = ramp_v >= trip_a;
                wait_a = ((delay_a > 0.0) ? delay_a : 0.0) - lag_ns(trip_a);
                pwm_a <= #((wait_a > 0.0) ? wait_a : 0.0) !above_a;
            end
            if ((ramp_v >= trip_b) != above_b) begin
                above_b = ramp_v >= trip_b;
                wait_b = ((delay_b > 0.0) ? delay_b : 0.0) - lag_ns(trip_b);
                pwm_b <= #((wait_b > 0.0) ? wait_b : 0.0) !above_b;
            end
        end
        ramp_last_v = ramp_v;
        ramp_last_t = $realtime;
    end

    // XOR
    // A longer pulse than the trip-time difference delays its fall, a shorter one its rise. The gate
    // is inertial, so a glitch shorter than its delay never reaches the integrator.
    localparam real XOR_RISE_NS = (XOR_WIDTH_ERROR_NS < 0.0) ? -XOR_WIDTH_ERROR_NS : 0.0;
    localparam real XOR_FALL_NS = (XOR_WIDTH_ERROR_NS > 0.0) ? XOR_WIDTH_ERROR_NS : 0.0;
    logic x;
    assign #(XOR_RISE_NS, XOR_FALL_NS) x = pwm_a ^ pwm_b;

    // INTEGRATOR
    // V_int = pedestal + gain * T, charged while X is high and INT_RST low, and held at compliance.
    real gain_v_per_ns;
    realtime charge_since;
    logic charging = 1'b0;
    assign gain_v_per_ns = INT_GAIN_V_PER_US * (1.0 + int_gain_error_pct / 100.0) / 1000.0;

    function automatic real limited(real level);
        return (level > INT_COMPLIANCE_V) ? INT_COMPLIANCE_V : level;
    endfunction

    initial vint_v = 0.0;

    // The source is off in power-down.
    logic steered;
    assign steered = x && pd === 1'b0;

    always @(int_rst, steered, settle) begin
        if (int_rst !== 1'b0) begin
            vint_v = 0.0;
            charging = 1'b0;
        end else begin
            if (charging && !steered)
                vint_v = limited(vint_v + gain_v_per_ns * ($realtime - charge_since));
            if (!charging && steered)
                charge_since = $realtime;
            charging = steered;
        end
    end

    always @(negedge int_rst) vint_v = INT_PEDESTAL_MV / 1000.0;

    // EDGE COMPARATOR AND LATCH
    // The comparator decides at once, since V_int settles long before the strobe. Power-down clamps
    // DEC to 0, so a reset while asleep still writes FLAG 0.
    logic decision;
    always @(vint_v, vref_v, edge_offset_mv, int_rst, pd, settle) begin
        if (pd === 1'b1)
            decision = 1'b0;
        else if (pd !== 1'b0 || int_rst === 1'bx || int_rst === 1'bz)
            decision = 1'bx;
        else
            decision = vint_v > vref_v + (EDGE_OFFSET_MV + edge_offset_mv) / 1000.0;
    end

    always @(flag_latch, decision, settle) begin
        if (flag_latch === 1'b1)
            flag = decision;
        else if (flag_latch !== 1'b0)
            flag = 1'bx;
    end

    // SIGN
    // A flop clocked as pwm_b falls samples pwm_a, and a latch open with FLAG_LATCH passes it on. The
    // flop has no reset, so SIGN is unknown until B first trips.
    logic sign_sample;
    always @(negedge pwm_b) sign_sample <= pwm_a;

    always @(flag_latch, sign_sample, settle) begin
        if (flag_latch === 1'b1)
            sign = sign_sample;
        else if (flag_latch !== 1'b0)
            sign = 1'bx;
    end

endmodule
