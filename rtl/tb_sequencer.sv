// ------------------------------------------------------------------
// tb_sequencer.sv   self-checking sequencer testbench with core model
// ------------------------------------------------------------------
`timescale 1ns / 1ps

module tb_sequencer;

    localparam int  WAKE_COUNT = 28;
    localparam real PERIOD     = 4.0;
    localparam real LSB_PS     = 5.0;
    localparam int  DONE_LIMIT = 16;    // clock periods from STOP to DONE

    logic       clk = 1'b0;
    logic       clock_on = 1'b1;
    logic       rst_n = 1'b0;
    logic       pd_in = 1'b0;
    logic       start = 1'b0;
    logic       stop = 1'b0;
    logic       hit;
    logic       \bit ;
    logic       pd;
    logic       arm;
    logic       dis_a;
    logic       dis_b;
    logic       ped_a;
    logic       ped_b;
    logic       ped_m;
    logic [5:0] code;
    logic       done;
    logic       ready;

    integer failures = 0;
    integer conversions = 0;
    integer dis_a_edges = 0;
    integer dis_b_edges = 0;
    real    slowest = 0.0;

    // ---------------------------------------------------------------
    // device and core
    // ---------------------------------------------------------------
    sequencer dut (
        .clk   (clk),
        .rst_n (rst_n),
        .pd_in (pd_in),
        .hit   (hit),
        .\bit  (\bit ),
        .pd    (pd),
        .arm   (arm),
        .dis_a (dis_a),
        .dis_b (dis_b),
        .ped_a (ped_a),
        .ped_b (ped_b),
        .ped_m (ped_m),
        .code  (code),
        .done  (done),
        .ready (ready)
    );

    tdc_core_model core (
        .pd    (pd),
        .arm   (arm),
        .dis_a (dis_a),
        .dis_b (dis_b),
        .ped_a (ped_a),
        .ped_b (ped_b),
        .ped_m (ped_m),
        .start (start),
        .stop  (stop),
        .hit   (hit),
        .\bit  (\bit )
    );

    // The clock stops low when clock_on is cleared.
    always begin
        #(PERIOD / 2);
        if (clock_on || clk) clk = ~clk;
    end

    // ---------------------------------------------------------------
    // helpers
    // ---------------------------------------------------------------
    task automatic fail(input string message);
        failures = failures + 1;
        $display("FAIL %0.3f ns: %s", $realtime, message);
    endtask

    task automatic cycles(input integer count);
        repeat (count) @(negedge clk);
    endtask

    function automatic integer expected_code(input real interval_ps);
        integer value;
        value = $floor(interval_ps / LSB_PS);
        if (interval_ps < 0.0) value = 0;
        if (value > 63) value = 63;
        return value;
    endfunction

    // ---------------------------------------------------------------
    // invariants
    // ---------------------------------------------------------------
    always @(negedge clk)
        if (rst_n) begin
            if (dis_a && dis_b)                      fail("dis_a and dis_b both high");
            if (arm !== ready)                       fail("arm and ready differ");
            if ((ped_a | ped_b | ped_m) && (arm | dis_a | dis_b))
                                                     fail("pedestal during a conversion");
            if ((ped_a + ped_b + ped_m) > 1)         fail("two pedestals at once");
            if (pd && (arm | dis_a | dis_b | ped_a | ped_b | ped_m))
                                                     fail("core driven in power-down");
        end

    always @(posedge dis_a) dis_a_edges = dis_a_edges + 1;
    always @(posedge dis_b) dis_b_edges = dis_b_edges + 1;

    // ---------------------------------------------------------------
    // power-down release
    // ---------------------------------------------------------------
    // Releases PD (or RST_N) between edges and expects pd low after the
    // second rising edge.
    task automatic check_release();
        integer edges;
        edges = 0;
        fork
            begin : counting
                forever begin
                    @(posedge clk);
                    edges = edges + 1;
                end
            end
            begin
                @(negedge pd);
                disable counting;
            end
        join
        if (edges != 2) fail($sformatf("pd fell after %0d edges, expected 2", edges));
    endtask

    // ---------------------------------------------------------------
    // arming order
    // ---------------------------------------------------------------
    // Samples on falling edges from the edge that ends the wait. With no
    // wait the first sample is taken at once.
    task automatic check_arming(input integer idle, input bit done_expected);
        logic [4:0] expected;
        logic [4:0] seen;
        for (int k = 1; k <= idle + 7; k++) begin
            if (k > 1 || idle > 0) @(negedge clk);
            case (k - idle)
                1:       expected = 5'b10000;
                3:       expected = 5'b01000;
                5:       expected = 5'b00100;
                7:       expected = 5'b00011;
                default: expected = 5'b00000;
            endcase

            // resets of both pairs repeated at the end of the wake count
            if (idle >= 12 && k >= idle - 12 && k <= idle - 2) begin
                if ((k - idle + 12) % 4 == 0) expected = 5'b01000;
                if ((k - idle + 12) % 4 == 2) expected = 5'b10000;
            end
            seen = {ped_a, ped_b, ped_m, arm, ready};
            if (seen !== expected)
                fail($sformatf("arming period %0d: ped_a ped_b ped_m arm ready = %b, expected %b",
                               k, seen, expected));
            if (k - idle < 7 && done !== done_expected)
                fail($sformatf("done = %b during arming, expected %b", done, done_expected));
            if (k - idle == 7 && done !== 1'b0) fail("done still high once armed");
        end
    endtask

    // ---------------------------------------------------------------
    // one conversion
    // ---------------------------------------------------------------
    real stop_time;

    task automatic launch(input real interval_ps, input real phase);
        if (ready !== 1'b1) fail("interval launched while not ready");
        @(posedge clk);
        #(phase);
        dis_a_edges = 0;
        dis_b_edges = 0;
        fork
            begin
                #(interval_ps < 0.0 ? -interval_ps / 1000.0 : 0.0);
                start = 1'b1;
                #1.0 start = 1'b0;
            end
            begin
                #(interval_ps > 0.0 ? interval_ps / 1000.0 : 0.0);
                stop = 1'b1;
                stop_time = $realtime;
                #1.0 stop = 1'b0;
            end
        join
    endtask

    task automatic convert(input real interval_ps, input real phase);
        integer expected;
        integer periods;
        expected = expected_code(interval_ps);
        launch(interval_ps, phase);

        periods = 0;
        while (done !== 1'b1 && periods < DONE_LIMIT) begin
            @(negedge clk);
            periods = periods + 1;
        end
        conversions = conversions + 1;

        if (done !== 1'b1) begin
            fail($sformatf("T = %0.1f ps: no done within %0d periods", interval_ps, DONE_LIMIT));
            return;
        end
        if (code !== expected[5:0])
            fail($sformatf("T = %0.1f ps: code %0d, expected %0d", interval_ps, code, expected));
        if (dis_a_edges != 2 || dis_b_edges != 3)
            fail($sformatf("T = %0.1f ps: %0d dis_a and %0d dis_b pulses, expected 2 and 3",
                           interval_ps, dis_a_edges, dis_b_edges));
        if ($realtime - stop_time > slowest) slowest = $realtime - stop_time;
        if ($realtime - stop_time > 50.0)
            fail($sformatf("T = %0.1f ps: conversion took %0.1f ns", interval_ps,
                           $realtime - stop_time));

        check_arming(0, 1'b1);
    endtask

    // ---------------------------------------------------------------
    // sequence
    // ---------------------------------------------------------------
    real intervals[$];
    integer index;

    initial begin
        // reset and wake
        cycles(3);
        #1.0;
        if (pd !== 1'b1) fail("pd low during reset");
        rst_n = 1'b1;
        check_release();
        check_arming(WAKE_COUNT, 1'b0);

        // code centres and range ends
        for (int n = 0; n < 64; n++) intervals.push_back((n + 0.5) * LSB_PS);
        intervals.push_back(1000.0);
        intervals.push_back(-100.0);
        intervals.push_back(0.0);
        intervals.push_back(320.0);
        index = 0;
        foreach (intervals[i]) begin
            convert(intervals[i], 0.3 + (index % 9) * 0.41);
            index = index + 1;
        end

        // no hit in the first cycle
        cycles(200);
        if (ready !== 1'b1 || arm !== 1'b1 || dis_a || dis_b) fail("armed state left without a hit");
        convert(157.5, 1.0);

        // power-down in cycle 3
        launch(82.5, 1.0);
        @(posedge dis_a);
        #1.0 pd_in = 1'b1;
        #0.1;
        if (pd !== 1'b1) fail("pd not raised at once in a conversion");
        if (arm || dis_a || dis_b) fail("conversion not stopped by PD");
        cycles(10);
        if (done !== 1'b0) fail("done raised by an aborted conversion");
        #1.0 pd_in = 1'b0;
        check_release();
        check_arming(WAKE_COUNT, 1'b0);
        launch(82.5, 2.0);
        @(posedge done);

        // power-down with the clock stopped, code kept
        cycles(1);
        clock_on = 1'b0;
        #(10 * PERIOD);
        pd_in = 1'b1;
        #0.1;
        if (pd !== 1'b1) fail("pd not raised with the clock stopped");
        if (arm || ready) fail("still armed in power-down");
        if (done !== 1'b1 || code !== 6'd16) fail("result lost in power-down");
        #(5 * PERIOD);
        pd_in = 1'b0;
        #(5 * PERIOD);
        if (pd !== 1'b1) fail("pd released without a clock");
        #1.0 clock_on = 1'b1;
        check_release();
        check_arming(WAKE_COUNT, 1'b1);
        convert(302.5, 0.7);

        // reset while armed
        #1.0 rst_n = 1'b0;
        #0.1;
        if (pd !== 1'b1 || done !== 1'b0 || code !== 6'd0 || arm) fail("reset not applied at once");
        cycles(3);
        #1.0 rst_n = 1'b1;
        check_release();
        check_arming(WAKE_COUNT, 1'b0);
        convert(242.5, 1.6);

        cycles(4);
        if (core.protocol_errors != 0)
            fail($sformatf("%0d core protocol errors", core.protocol_errors));
        $display("conversions = %0d", conversions);
        $display("slowest conversion = %0.1f ns", slowest);
        $display("failures = %0d", failures);
        $finish;
    end

    // hang guard, counted in periods
    initial begin
        #(200000 * PERIOD);
        fail("bench did not finish");
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
