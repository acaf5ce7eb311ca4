// ----------------------------------------------------------------------------
// limen_model_tb.sv - characterisation runs of the real-number model
// ----------------------------------------------------------------------------
`timescale 1ps / 1fs

`ifdef LIMEN_MODEL_FITTED
`include "limen_model_params.svh"
`else
`define LIMEN_MODEL_PARAMS
`endif

module limen_model_tb;

    localparam real PS        = 1.0e12;
    localparam real MV_PER_FC = 8.0e-3;
    localparam real PEAK_TAU  = 11.83e-9;
    localparam real COARSE_S  = 1.0e-9;
    localparam real FINE_SPAN = 60.0e-9;
    localparam real TAIL_SPAN = 300.0e-9;

    // acquisition sequence as disc_ctrl drives it at 40 MHz
    localparam real FAST_S    = 3.0e-6;
    localparam real SPEED3_S  = 1.0e-6;
    localparam real MEDIUM_S  = 1.0e-6;

    real         vin;
    logic [14:0] thr_t;
    logic [3:0]  thr_b;
    logic [3:0]  hys;
    logic [1:0]  acq;
    logic        out;
    real         baseline;

    real         fine_step;
    string       scenario;
    string       path;
    int          file;

    limen_model #(`LIMEN_MODEL_PARAMS) dut (
        .vin      (vin),
        .thr_t    (thr_t),
        .thr_b    (thr_b),
        .hys      (hys),
        .acq      (acq),
        .out      (out),
        .baseline (baseline)
    );

    // ------------------------------------------------------------------------
    // Stimulus helpers
    // ------------------------------------------------------------------------
    function automatic real now_s();
        return $realtime / PS;
    endfunction

    task automatic wait_until(input real moment);
        if (moment > now_s())
            #((moment - now_s()) * PS);
    endtask

    task automatic set_codes(input int threshold, input int hysteresis);
        for (int i = 0; i < 15; i++)
            thr_t[i] = (threshold >> 4) > i;
        thr_b = threshold[3:0];
        hys   = hysteresis[3:0];
    endtask

    // shaper unit pulse: peak 1 at 15 ns, zero net area
    function automatic real shaper_unit(input real t);
        real x;
        if (t <= 0.0)
            return 0.0;
        x = t / PEAK_TAU;
        return x * x * (3.0 - x) * $exp(-x) / 0.7837;
    endfunction

    // one hit of charge fC at moment, fine steps on its lobe, coarse on its tail
    task automatic hit(input real charge, input real moment);
        real t;
        real step;
        wait_until(moment);
        t = 0.0;
        while (t < TAIL_SPAN) begin
            step = t < FINE_SPAN ? fine_step : COARSE_S;
            vin = charge * MV_PER_FC * shaper_unit(t);
            #(step * PS);
            t += step;
        end
        vin = 0.0;
    endtask

    task automatic power_up_sequence(input real start);
        acq = 2'b11;
        wait_until(start + FAST_S);
        acq = 2'b10;
        wait_until(start + FAST_S + SPEED3_S);
        acq = 2'b01;
        wait_until(start + FAST_S + SPEED3_S + MEDIUM_S);
        acq = 2'b00;
    endtask

    // ------------------------------------------------------------------------
    // Threshold scan
    // ------------------------------------------------------------------------
    // Every probe starts from well below the trip and the trip is read as
    // the error at the input, vin plus the model's own baseline, so neither
    // the hysteresis nor the servo's drift between probes moves it. The
    // probes last 10 ps to keep that drift below a microvolt.
    task automatic probe(input real error, output logic decision);
        vin = -20.0e-3 - baseline;
        #(10.0e-12 * PS);
        vin = error - baseline;
        #(10.0e-12 * PS);
        decision = dut.decision;
    endtask

    task automatic bisect_trip(input real low, input real high, output real trip);
        logic at_low;
        logic at_high;
        logic at_middle;
        probe(low, at_low);
        probe(high, at_high);
        if (at_low || !at_high)
            $fatal(1, "trip outside %.4f to %.4f V", low, high);
        repeat (24) begin
            probe(0.5 * (low + high), at_middle);
            if (at_middle)
                high = 0.5 * (low + high);
            else
                low = 0.5 * (low + high);
        end
        trip = 0.5 * (low + high);
        vin = 0.0;
    endtask

    task automatic threshold_scan;
        real trip;
        acq = 2'b00;
        for (int code = 0; code < 256; code++) begin
            set_codes(code, 0);
            bisect_trip(-0.05, 0.60, trip);
            $fdisplay(file, "%0d %.6e", code, trip);
        end
    endtask

    // ------------------------------------------------------------------------
    // Walk: delay from the error's crossing of the code-64 trip to out
    // ------------------------------------------------------------------------
    real trip_error;
    real crossing;
    real last_error;
    real last_time;

    always @(vin) begin
        if (last_error < trip_error && vin + baseline >= trip_error && now_s() > last_time)
            crossing = last_time + (trip_error - last_error)
                     / (vin + baseline - last_error) * (now_s() - last_time);
        last_error = vin + baseline;
        last_time  = now_s();
    end

    realtime out_edge;

    always @(posedge out)
        out_edge = $realtime;

    task automatic walk;
        real charges [$];
        real moment;
        charges = {20.0};
        for (int charge = 10; charge <= 100; charge += 5)
            charges.push_back(charge);
        set_codes(64, 0);
        power_up_sequence(0.0);
        wait_until(30.0e-6);
        bisect_trip(-0.05, 0.60, trip_error);
        moment = 40.0e-6;
        foreach (charges[i]) begin
            crossing = -1.0;
            out_edge = 0;
            hit(charges[i], moment);
            wait_until(moment + 1.0e-6);
            if (crossing < moment || out_edge / PS < crossing)
                $fatal(1, "no input crossing or no edge at %0.0f fC", charges[i]);
            $fdisplay(file, "%.1f %.6e", charges[i], out_edge / PS - crossing);
            moment += 10.0e-6;
        end
    endtask

    // ------------------------------------------------------------------------
    // Settling from power-up, and a 20 fC pulse straddling a hand-over
    // ------------------------------------------------------------------------
    task automatic settling(input int code, input real pulse, input real stop);
        real sample;
        set_codes(code, 0);
        fork
            power_up_sequence(0.0);
            if (pulse > 0.0)
                hit(20.0, pulse - 15.0e-9);
            for (int index = 0; index <= 500 + (stop - 50.0e-6) / 10.0e-6; index++) begin
                sample = index <= 500 ? index * 0.1e-6 : 50.0e-6 + (index - 500) * 10.0e-6;
                wait_until(sample);
                $fdisplay(file, "%.6e %.6e", sample, baseline);
            end
        join
    endtask

    // ------------------------------------------------------------------------
    // Baseline shift with 80 fC hits at 400 kHz
    // ------------------------------------------------------------------------
    task automatic shift;
        real moment;
        set_codes(64, 0);
        power_up_sequence(0.0);
        wait_until(30.0e-6);
        $fdisplay(file, "%.6e %.6e", now_s(), baseline);
        moment = 30.0e-6 + 2.5e-6;
        repeat (80) begin
            wait_until(moment - 20.0e-9);
            $fdisplay(file, "%.6e %.6e", now_s(), baseline);
            hit(80.0, moment);
            moment += 2.5e-6;
        end
    endtask

    // ------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------
    initial begin
        vin        = 0.0;
        acq        = 2'b11;
        trip_error = 1.0;
        last_error = 0.0;
        last_time  = 0.0;
        fine_step  = 100.0e-12;
        set_codes(64, 0);
        if (!$value$plusargs("scenario=%s", scenario) || !$value$plusargs("out=%s", path))
            $fatal(1, "usage: +scenario=NAME +out=FILE");
        file = $fopen(path, "w");
        if (file == 0)
            $fatal(1, "cannot write %s", path);

        if (scenario == "scan")
            threshold_scan();
        else if (scenario == "walk") begin
            fine_step = 10.0e-12;
            walk();
        end
        else if (scenario == "settling")
            settling(64, 0.0, 1.0e-3);
        else if (scenario == "handover1")
            settling(192, FAST_S, 100.0e-6);
        else if (scenario == "handover2")
            settling(192, FAST_S + SPEED3_S, 100.0e-6);
        else if (scenario == "handover3")
            settling(192, FAST_S + SPEED3_S + MEDIUM_S, 100.0e-6);
        else if (scenario == "shift")
            shift();
        else if (scenario == "low_code") begin
            settling(2, 0.0, 100.0e-6);
            $display("baseline %.3f mV at 100 us, decision %b", 1.0e3 * baseline, dut.decision);
        end
        else
            $fatal(1, "unknown scenario %s", scenario);

        $fclose(file);
        $display("done %s", scenario);
        $finish;
    end

endmodule
