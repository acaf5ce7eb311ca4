// ----------------------------------------------------------------------------
// disc_ctrl_tb.sv - self-checking testbench of disc_ctrl and the model
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module disc_ctrl_tb;

    localparam real PERIOD_NS     = 25.0;
    localparam int  FAST_CYCLES   = 120;
    localparam int  SPEED3_CYCLES = 40;
    localparam int  MEDIUM_CYCLES = 40;
    localparam int  SEQUENCE_END  = FAST_CYCLES + SPEED3_CYCLES + MEDIUM_CYCLES;
    localparam int  SHOWN_LIMIT   = 20;

    // shaper source: 8 mV/fC, 15 ns peak, +5 mV offset
    localparam real MV_PER_FC     = 8.0;
    localparam real SHAPER_TAU_NS = 11.83;
    localparam real SHAPER_NORM   = 0.7837;
    localparam real OFFSET_V      = 5.0e-3;
    localparam real PULSE_STEP_NS = 0.05;
    localparam real PULSE_SPAN_NS = 400.0;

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

    real         vin;
    logic        out;
    real         baseline;

    int          failures;
    int          shown;
    int          gated_edges;
    int          out_edges;
    logic        out_last;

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

    limen_model model (
        .vin      (vin),
        .thr_t    (thr_t),
        .thr_b    (thr_b),
        .hys      (hys),
        .acq      (acq),
        .out      (out),
        .baseline (baseline)
    );

    // ------------------------------------------------------------------------
    // Clock and edge counters
    // ------------------------------------------------------------------------
    initial clk = 1'b0;
    always #(PERIOD_NS / 2.0) clk = ~clk;

    always @(posedge dut.gated_clk)
        gated_edges++;

    // X to 1 is not counted, only a clean rising edge
    always @(out) begin
        if (out_last === 1'b0 && out === 1'b1)
            out_edges++;
        out_last = out;
    end

    // ------------------------------------------------------------------------
    // Reference values
    // ------------------------------------------------------------------------
    function automatic logic [14:0] decode(input int code);
        logic [14:0] lines;
        for (int line = 0; line < 15; line++)
            lines[line] = (code / 16) > line;
        return lines;
    endfunction

    function automatic int hys_limit(input int code);
        int bound;
        bound = int'($floor((45.0 * code - 96.0) / 64.0));
        return bound < 0 ? 0 : bound;
    endfunction

    function automatic logic [1:0] phase_after(input int edges);
        if (edges < FAST_CYCLES)
            return 2'b11;
        if (edges < FAST_CYCLES + SPEED3_CYCLES)
            return 2'b10;
        if (edges < SEQUENCE_END)
            return 2'b01;
        return 2'b00;
    endfunction

    function automatic real shaper(input real t_ns);
        real x;
        if (t_ns <= 0.0)
            return 0.0;
        x = t_ns / SHAPER_TAU_NS;
        return x * x * (3.0 - x) * $exp(-x) / SHAPER_NORM;
    endfunction

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------
    task automatic fail(input string message);
        failures++;
        if (shown < SHOWN_LIMIT)
            $display("FAIL %0t: %s", $realtime, message);
        else if (shown == SHOWN_LIMIT)
            $display("further failures not shown");
        shown++;
    endtask

    task automatic expect_codes(input string label, input int code, input int hys_applied);
        if (thr_t !== decode(code))
            fail($sformatf("%s: thr_t %b, expected %b for code %0d", label, thr_t, decode(code), code));
        if (thr_b !== 4'(code % 16))
            fail($sformatf("%s: thr_b %b for code %0d", label, thr_b, code));
        if (hys !== 4'(hys_applied))
            fail($sformatf("%s: hys %0d, expected %0d", label, hys, hys_applied));
    endtask

    task automatic expect_acq(input string label, input logic [1:0] value);
        if (acq !== value)
            fail($sformatf("%s: acq %b, expected %b", label, acq, value));
    endtask

    // Starts at the falling edge after the edge that began the sequence and
    // follows it for the given number of cycles.
    task automatic follow_sequence(input string label, input int first, input int cycles);
        for (int edges = first; edges < first + cycles; edges++) begin
            expect_acq($sformatf("%s, cycle %0d", label, edges), phase_after(edges));
            @(negedge clk);
        end
    endtask

    task automatic pulse_load(input int code, input int hys_requested);
        thr_code = 8'(code);
        hys_code = 4'(hys_requested);
        load     = 1'b1;
        @(negedge clk);
        load     = 1'b0;
    endtask

    task automatic pulse_reacquire;
        reacquire = 1'b1;
        @(negedge clk);
        reacquire = 1'b0;
    endtask

    task automatic hit(input real charge_fc);
        for (int step = 0; step < int'(PULSE_SPAN_NS / PULSE_STEP_NS); step++) begin
            vin = OFFSET_V + 1.0e-3 * MV_PER_FC * charge_fc * shaper(step * PULSE_STEP_NS);
            #(PULSE_STEP_NS);
        end
        vin = OFFSET_V;
    endtask

    task automatic expect_hit(input real charge_fc, input int edges_expected);
        int edges_before;
        edges_before = out_edges;
        hit(charge_fc);
        #2000.0;
        if (out_edges - edges_before != edges_expected)
            fail($sformatf("%0.0f fC: %0d rising edges of out, expected %0d",
                           charge_fc, out_edges - edges_before, edges_expected));
        if (out !== 1'b0)
            fail($sformatf("%0.0f fC: out is %b 2 us after the pulse", charge_fc, out));
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    initial begin
        logic [9:0] count_held;

        $timeformat(-9, 1, " ns", 0);
        failures  = 0;
        shown     = 0;
        out_edges = 0;
        out_last  = 1'bx;
        vin       = OFFSET_V;
        load      = 1'b0;
        reacquire = 1'b0;
        thr_code  = 8'd0;
        hys_code  = 4'd0;

        // reset values
        #1.0 rst_n = 1'b0;
        repeat (4) @(negedge clk);
        expect_codes("reset", 64, 0);
        expect_acq("reset", 2'b11);

        // acquisition from reset, codes held without load
        thr_code = 8'd200;
        hys_code = 4'd9;
        rst_n    = 1'b1;
        follow_sequence("from reset", 0, 20);
        expect_codes("codes changed without load, acquiring", 64, 0);
        follow_sequence("from reset", 20, SEQUENCE_END + 40 - 20);

        // reacquire after acquisition and in the third speed
        pulse_reacquire();
        follow_sequence("reacquire after acquisition", 0, FAST_CYCLES + 10);
        pulse_reacquire();
        follow_sequence("reacquire in speed 3", 0, SEQUENCE_END + 40);

        // clock held while gated
        count_held  = dut.count;
        gated_edges = 0;
        thr_code    = 8'd37;
        hys_code    = 4'd15;
        repeat (20) @(negedge clk);
        if (gated_edges != 0)
            fail($sformatf("gated: %0d clock edges in 20 cycles", gated_edges));
        if (dut.count !== count_held)
            fail("gated: sequencer count moved");
        expect_codes("codes changed without load, gated", 64, 0);
        expect_acq("gated", 2'b00);

        // load wakes exactly one edge
        gated_edges = 0;
        pulse_load(200, 9);
        expect_codes("load while gated", 200, 9);
        expect_acq("load while gated", 2'b00);
        if (gated_edges != 1)
            fail($sformatf("load while gated: %0d clock edges, expected 1", gated_edges));
        gated_edges = 0;
        repeat (20) @(negedge clk);
        if (gated_edges != 0)
            fail($sformatf("after load: %0d clock edges in 20 cycles", gated_edges));

        // reacquire wakes the sequencer for its own edge and the whole sequence
        gated_edges = 0;
        pulse_reacquire();
        follow_sequence("reacquire while gated", 0, SEQUENCE_END + 40);
        if (gated_edges != SEQUENCE_END + 1)
            fail($sformatf("reacquire while gated: %0d clock edges, expected %0d",
                           gated_edges, SEQUENCE_END + 1));
        expect_codes("after reacquire", 200, 9);
        gated_edges = 0;
        repeat (20) @(negedge clk);
        if (gated_edges != 0)
            fail($sformatf("after reacquire: %0d clock edges in 20 cycles", gated_edges));

        // load during acquisition
        pulse_reacquire();
        repeat (10) @(negedge clk);
        pulse_load(100, 3);
        expect_codes("load while acquiring", 100, 3);
        follow_sequence("load while acquiring", 11, SEQUENCE_END + 40 - 11);

        // every threshold and hysteresis code
        load = 1'b1;
        for (int code = 0; code < 256; code++) begin
            for (int requested = 0; requested < 16; requested++) begin
                thr_code = 8'(code);
                hys_code = 4'(requested);
                @(negedge clk);
                expect_codes($sformatf("code %0d, hysteresis %0d", code, requested), code,
                             requested < hys_limit(code) ? requested : hys_limit(code));
            end
        end
        load = 1'b0;
        expect_acq("after the code sweep", 2'b00);

        // pulses through the model at code 64
        pulse_load(64, 0);
        pulse_reacquire();
        #20000.0;
        expect_acq("before the pulses", 2'b00);
        if (out !== 1'b0)
            fail($sformatf("out is %b before the pulses", out));
        expect_hit(40.0, 1);
        expect_hit(3.0, 0);
        pulse_load(64, 15);
        #2000.0;
        expect_hit(40.0, 1);
        expect_hit(3.0, 0);

        $display("failures = %0d", failures);
        $display("logic bench complete");
        $finish;
    end

    // ------------------------------------------------------------------------
    // Watchdog
    // ------------------------------------------------------------------------
    initial begin
        #2.0e6;
        $display("logic bench timed out");
        $fatal(1);
    end

endmodule
