// ----------------------------------------------------------------------------
// logic_no_reset.sv - disc_ctrl ports with acq left out of reset
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module disc_ctrl (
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

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            thr_t <= '0;
            thr_b <= '0;
            hys   <= '0;
        end else if (load) begin
            thr_t <= {7'd0, thr_code};
            thr_b <= thr_code[3:0];
            hys   <= hys_code;
        end
    end

    always_ff @(posedge clk)
        if (reacquire)
            acq <= 2'b11;

endmodule
