// ----------------------------------------------------------------------------
// limen_model.sv - real-number model of the discriminator channel
// ----------------------------------------------------------------------------
`timescale 1ps / 1fs

module limen_model #(
    // preamplifier
    parameter real A1             = 1.50,
    parameter real CLIP_V         = 0.45,

    // threshold and hysteresis currents across R_T
    parameter real N_BODY         = 1.13,
    parameter real R_T_OHM        = 2.0e3,
    parameter real I_LSB_A        = 310.0e-9,
    parameter real I_HYS_A        = 440.0e-9,
    parameter real THR_SCALE      = 1.0,
    parameter real THR_OFFSET_V   = 0.0,
    parameter real SEGMENT_GAIN   = 1.0,
    parameter real HYS_SCALE      = 1.0,
    parameter real HYS_ZERO_V     = 3.4e-3,

    // decision timing
    parameter real DELAY_S        = 3.3e-9,
    parameter real DELAY_SLOPE_S  = 0.2e-9,
    parameter real FALL_DELAY_S   = 3.0e-9,
    parameter real HOLD_LAG_S     = 0.0,
    parameter real HOLD_S         = 1.1e-6,
    parameter real HOLD_TIMEOUT_S = 5.1e-6,

    // servo
    parameter real RESIDUAL_V     = 0.0,
    parameter real START_ERROR_V  = 6.0e-3,
    parameter real TAU_FAST_S     = 1.3e-6,
    parameter real TAU_SPEED3_S   = 1.3e-6,
    parameter real TAU_MEDIUM_S   = 1.3e-6,
    parameter real TAU_NORMAL_S   = 3.5e-6,
    parameter real HANDOVER_S     = 0.88e-6,

    // integration step while vin is still
    parameter real STEP_S         = 10.0e-9
) (
    input  real         vin,
    input  logic [14:0] thr_t,
    input  logic [3:0]  thr_b,
    input  logic [3:0]  hys,
    input  logic [1:0]  acq,
    output logic        out,
    output real         baseline
);

    localparam real PS = 1.0e12;

    // slopes below this are taken as this, which bounds the delay law
    localparam real SLOPE_FLOOR_V_PER_NS = 1.0e-6;

    real    threshold_v;
    real    falling_v;
    real    error_v;
    real    o1;
    real    rate;
    real    hold_start;
    real    hold_end;
    real    last_time;
    real    last_vin;
    real    last_o1;
    real    rise_due;
    real    fall_due;
    logic   decision;
    logic   fired;
    logic   blank;
    logic   unknown;

    // ------------------------------------------------------------------------
    // Static laws
    // ------------------------------------------------------------------------
    function automatic real threshold_law(input logic [14:0] lines, input logic [3:0] binary);
        real current;
        current = 0.0;
        for (int i = 0; i < 15; i++)
            if (lines[i] === 1'b1)
                current += 16.0 * SEGMENT_GAIN * I_LSB_A;
        current += binary * I_LSB_A;
        return THR_SCALE * N_BODY * 2.0 * current * R_T_OHM / A1 + THR_OFFSET_V;
    endfunction

    function automatic real hysteresis_law(input logic [3:0] code);
        return HYS_SCALE * N_BODY * 2.0 * code * I_HYS_A * R_T_OHM / A1 + HYS_ZERO_V;
    endfunction

    function automatic real preamp(input real error);
        real linear;
        linear = A1 * error;
        if (linear > CLIP_V)
            return CLIP_V;
        if (linear < -CLIP_V)
            return -CLIP_V;
        return linear;
    endfunction

    function automatic real speed(input logic [1:0] code);
        case (code)
            2'b11:   return 1.0 / TAU_FAST_S;
            2'b10:   return 1.0 / TAU_SPEED3_S;
            2'b01:   return 1.0 / TAU_MEDIUM_S;
            default: return 1.0 / TAU_NORMAL_S;
        endcase
    endfunction

    // overdrive-dependent delay, falling with the input slope at the crossing
    function automatic real delay_law(input real slope_v_per_s);
        real slope;
        slope = slope_v_per_s * 1.0e-9;
        if (slope < SLOPE_FLOOR_V_PER_NS)
            slope = SLOPE_FLOOR_V_PER_NS;
        return DELAY_S + DELAY_SLOPE_S / $sqrt(slope);
    endfunction

    function automatic real later(input real moment, input real now);
        return moment > now ? moment - now : 0.0;
    endfunction

    // ------------------------------------------------------------------------
    // Power-up state
    // ------------------------------------------------------------------------
    initial begin
        baseline    = START_ERROR_V;
        rate        = 1.0 / TAU_FAST_S;
        hold_start  = 1.0;
        hold_end    = 0.0;
        rise_due    = 0.0;
        fall_due    = 0.0;
        last_time   = 0.0;
        last_vin    = 0.0;
        last_o1     = preamp(START_ERROR_V);
        decision    = 1'b0;
        fired       = 1'b0;
        blank       = 1'b0;
        threshold_v = 0.0;
        falling_v   = 0.0;
        error_v     = START_ERROR_V;
        o1          = last_o1;
    end

    // ------------------------------------------------------------------------
    // Time step
    // ------------------------------------------------------------------------
    task automatic advance;
        real now;
        real step;
        real free;
        real slope;
        real trip;
        real crossing;
        real rising_delay;

        now  = $realtime / PS;
        step = now - last_time;
        unknown = (^{thr_t, thr_b, hys, acq}) === 1'bx;

        // servo integrator, stopped while held
        if (step > 0.0) begin
            free = step;
            if (hold_end > hold_start) begin
                if (hold_start < now && hold_end > last_time)
                    free -= (hold_end < now ? hold_end : now)
                          - (hold_start > last_time ? hold_start : last_time);
            end
            if (!unknown)
                rate += (speed(acq) - rate) * (1.0 - $exp(-step / HANDOVER_S));
            baseline -= (last_o1 / A1 - RESIDUAL_V) * rate * free;
        end

        // preamplifier and comparator
        threshold_v = threshold_law(thr_t, thr_b);
        falling_v   = threshold_v - hysteresis_law(hys);
        error_v     = vin + baseline;
        o1          = preamp(error_v);
        slope       = step > 0.0 ? (vin - last_vin) / step : 0.0;

        if (!decision && o1 >= A1 * threshold_v) begin
            trip = A1 * threshold_v;
            crossing = now;
            if (step > 0.0 && last_o1 < trip && o1 > last_o1)
                crossing = last_time + (trip - last_o1) / (o1 - last_o1) * step;
            rising_delay = delay_law(slope);
            rise_due   = crossing + rising_delay;
            decision   = 1'b1;
            if (now < hold_start || now >= hold_end)
                hold_start = rise_due + HOLD_LAG_S;
            // A decision that stays high times the hold out, so that a DC
            // error above the trip cannot freeze the servo.
            hold_end   = rise_due + HOLD_TIMEOUT_S + HOLD_S;
            if (!blank)
                fired <= #(later(rise_due, now) * PS) 1'b1;
        end else if (decision && o1 < A1 * falling_v) begin
            trip = A1 * falling_v;
            crossing = now;
            if (step > 0.0 && last_o1 > trip && o1 < last_o1)
                crossing = last_time + (last_o1 - trip) / (last_o1 - o1) * step;
            // A pulse shorter than the rising delay still gives its edge,
            // so the fall is never scheduled ahead of the rise.
            fall_due = crossing + FALL_DELAY_S;
            if (fall_due <= rise_due)
                fall_due = rise_due + 1.0e-12;
            decision = 1'b0;
            if (fall_due + HOLD_S < hold_end)
                hold_end = fall_due + HOLD_S;
            fired <= #(later(fall_due, now) * PS) 1'b0;
        end

        // blanking, released only with the decision low
        if (acq != 2'b00)
            blank = 1'b1;
        else if (!decision)
            blank = 1'b0;

        last_time = now;
        last_vin  = vin;
        last_o1   = o1;
    endtask

    always @(vin, thr_t, thr_b, hys, acq)
        advance();

    always #(STEP_S * PS)
        advance();

    assign out = unknown ? 1'bx : fired & ~blank;

endmodule
