// ----------------------------------------------------------------------------
// disc_ctrl_reset_tb.sv - unknown outputs of disc_ctrl after reset
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module disc_ctrl_reset_tb;

    localparam real PERIOD_NS = 25.0;
    localparam int  WIDTH     = 25;

    logic        clk;
    logic        rst_n;
    logic        load;
    logic        reacquire;
    logic [7:0]  thr_code;
    logic [3:0]  hys_code;
    logic [14:0] thr_t;
    logic [3:0]  thr_b;
    logic [3:0]  hys;
    logic [1:0]  acq;

    logic [WIDTH-1:0] unknown;

    disc_ctrl dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .load      (load),
        .reacquire (reacquire),
        .thr_code  (thr_code),
        .hys_code  (hys_code),
        .thr_t     (thr_t),
        .thr_b     (thr_b),
        .hys       (hys),
        .acq       (acq)
    );

    initial clk = 1'b0;
    always #(PERIOD_NS / 2.0) clk = ~clk;

    // Marks every output bit that is X or Z now or was at an earlier sample.
    task automatic sample;
        logic [WIDTH-1:0] outputs;
        outputs = {thr_t, thr_b, hys, acq};
        for (int bit_index = 0; bit_index < WIDTH; bit_index++)
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1)
                unknown[bit_index] = 1'b1;
    endtask

    initial begin
        int count;

        unknown   = '0;
        rst_n     = 1'b0;
        load      = 1'b0;
        reacquire = 1'b0;
        thr_code  = 8'd0;
        hys_code  = 4'd0;

        // in reset
        repeat (4) @(negedge clk);
        sample();

        // released, acquiring, then gated
        rst_n = 1'b1;
        @(negedge clk);
        sample();
        repeat (100) @(negedge clk);
        sample();
        repeat (200) @(negedge clk);
        sample();

        count = 0;
        for (int bit_index = 0; bit_index < WIDTH; bit_index++)
            count += unknown[bit_index];
        $display("unknown_outputs = %0d", count);
        $display("reset test complete");
        $finish;
    end

endmodule
