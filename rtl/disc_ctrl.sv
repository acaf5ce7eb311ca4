// ----------------------------------------------------------------------------
// disc_ctrl.sv - code registers and servo acquisition sequencer
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module disc_ctrl #(
    parameter int FAST_CYCLES   = 120,
    parameter int SPEED3_CYCLES = 40,
    parameter int MEDIUM_CYCLES = 40
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        load,
    input  logic        reacquire,
    input  logic [7:0]  thr_code,
    input  logic [3:0]  hys_code,
    output logic [14:0] thr_t,
    output logic [3:0]  thr_b,
    output logic [3:0]  hys,
    output logic [1:0]  acq
);

    localparam logic [1:0] FAST   = 2'b11;
    localparam logic [1:0] SPEED3 = 2'b10;
    localparam logic [1:0] MEDIUM = 2'b01;
    localparam logic [1:0] NORMAL = 2'b00;

    logic        gated_clk;
    logic        clock_enable;
    logic [7:0]  thr_q;
    logic [3:0]  hys_q;
    logic [1:0]  phase;
    logic [9:0]  count;
    logic [9:0]  phase_last;
    logic [10:0] thr_scaled;
    logic [10:0] hys_room;
    logic [3:0]  hys_limit;

    // ------------------------------------------------------------------------
    // Clock gate
    // ------------------------------------------------------------------------
    // The registers only need a clock during acquisition and for one edge
    // after load or reacquire, so the kit's latch-based gate stops it in
    // normal operation.
    assign clock_enable = (phase != NORMAL) | load | reacquire;

    sg13g2_lgcp_1 clock_gate (
        .GCLK (gated_clk),
        .CLK  (clk),
        .GATE (clock_enable)
    );

    // ------------------------------------------------------------------------
    // Code registers
    // ------------------------------------------------------------------------
    always_ff @(posedge gated_clk or negedge rst_n) begin
        if (!rst_n) begin
            thr_q <= 8'd64;
            hys_q <= 4'd0;
        end else if (load) begin
            thr_q <= thr_code;
            hys_q <= hys_code;
        end
    end

    // ------------------------------------------------------------------------
    // Acquisition sequencer
    // ------------------------------------------------------------------------
    always_comb begin
        case (phase)
            FAST:    phase_last = 10'(FAST_CYCLES - 1);
            SPEED3:  phase_last = 10'(SPEED3_CYCLES - 1);
            default: phase_last = 10'(MEDIUM_CYCLES - 1);
        endcase
    end

    always_ff @(posedge gated_clk or negedge rst_n) begin
        if (!rst_n) begin
            phase <= FAST;
            count <= '0;
        end else if (reacquire) begin
            phase <= FAST;
            count <= '0;
        end else if (phase != NORMAL) begin
            if (count == phase_last) begin
                phase <= phase - 2'd1;
                count <= '0;
            end else begin
                count <= count + 10'd1;
            end
        end
    end

    // ------------------------------------------------------------------------
    // Hysteresis limit
    // ------------------------------------------------------------------------
    // The applied hysteresis is kept 2 mV below the threshold, counted at
    // 0.9375 mV per threshold code and 1.3333 mV per hysteresis code, so that
    // the falling trip point stays above the baseline and out does not stick
    // high after a small pulse. This is hys <= (45 thr - 96) / 64, rounded
    // down and never below zero. The stage's own hysteresis at code 0 is not
    // counted, so below threshold code 24 the falling trip can lie less than
    // 2 mV above the baseline. From threshold code 24 up the bound is 15 or
    // more, so only five bits enter the product.
    assign thr_scaled = 11'd45 * {6'd0, thr_q[4:0]};
    assign hys_room   = (thr_scaled > 11'd96) ? thr_scaled - 11'd96 : 11'd0;
    assign hys_limit  = (thr_q > 8'd23) ? 4'd15 : hys_room[9:6];

    // ------------------------------------------------------------------------
    // Outputs
    // ------------------------------------------------------------------------
    always_comb begin
        for (int line = 0; line < 15; line++)
            thr_t[line] = (thr_q[7:4] > line[3:0]);
    end

    assign thr_b = thr_q[3:0];
    assign hys   = (hys_q > hys_limit) ? hys_limit : hys_q;
    assign acq   = phase;

endmodule
