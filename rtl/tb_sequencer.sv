// ------------------------------------------------------------------
// tb_sequencer.sv   self-checking sequencer testbench with core model
// ------------------------------------------------------------------
`timescale 1ns / 1ps

module tb_sequencer;

    localparam int  WAKE_COUNT  = 28;
    localparam int  PED_PERIODS = 8;
    localparam real PERIOD      = 4.0;
    localparam real LSB_PS      = 5.0;
    localparam int  START_LIMIT = 8;     // clock periods from STOP to the first loop edge
    localparam int  IDLE_CHECK  = 20;    // periods armed with no conversion expected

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
    logic       ped;
    logic [5:0] code;
    logic       done;
    logic       ready;

    integer failures = 0;
    integer conversions = 0;
    integer dis_a_edges = 0;
    integer dis_b_edges = 0;
    integer pedestal_hits = 0;
    real    stop_time = 0.0;
    real    done_time = 0.0;
    real    last_done = -1.0;
    real    slowest = 0.0;
    real    fastest_repeat = 1.0e9;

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
        .ped   (ped),
        .code  (code),
        .done  (done),
        .ready (ready)
    );

    tdc_core_model core (
        .pd    (pd),
        .arm   (arm),
        .dis_a (dis_a),
        .dis_b (dis_b),
        .ped   (ped),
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
            if (dis_a && dis_b)                fail("dis_a and dis_b both high");
            if (ready && (!arm || ped))        fail("ready without arm, or with ped");
            if (arm && !ready && !ped)         fail("arm high outside the arming period without ready");
            if ((ped | arm) && (dis_a | dis_b)) fail("ped or arm high during a loop cycle");
            if (done && ready)                 fail("done and ready both high");
            if (pd && (arm | ped | dis_a | dis_b | ready))
                                               fail("core driven in power-down");
        end

    always @(posedge dis_a) dis_a_edges = dis_a_edges + 1;
    always @(posedge dis_b) dis_b_edges = dis_b_edges + 1;
    always @(posedge hit) if (ped) pedestal_hits = pedestal_hits + 1;

    always @(posedge done) begin
        done_time = $realtime;
        if (last_done >= 0.0 && done_time - last_done < fastest_repeat)
            fastest_repeat = done_time - last_done;
        last_done = done_time;
    end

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
        last_done = -1.0;
    endtask

    // ---------------------------------------------------------------
    // wake-up order
    // ---------------------------------------------------------------
    // Called as pd falls. Sample j is taken on the falling edge of the
    // period that starts j edges later.
    task automatic check_wake(input bit done_expected);
        logic [3:0] expected;
        logic [3:0] seen;
        for (int j = 0; j <= WAKE_COUNT + 1; j++) begin
            @(negedge clk);
            if (j < WAKE_COUNT - PED_PERIODS) expected = {3'b000, done_expected};
            else if (j < WAKE_COUNT)          expected = {3'b100, done_expected};
            else if (j == WAKE_COUNT)         expected = {3'b110, done_expected};
            else                              expected = 4'b0110;
            seen = {ped, arm, ready, done};
            if (seen !== expected || dis_a || dis_b)
                fail($sformatf("wake period %0d: ped arm ready done = %b, expected %b",
                               j, seen, expected));
        end
    endtask

    // ---------------------------------------------------------------
    // one conversion
    // ---------------------------------------------------------------
    // START and STOP are width ns wide. With second set, START rises once
    // more 6 ns after STOP.
    task automatic launch(input real interval_ps, input real phase, input real width,
                          input bit second);
        real start_delay;
        real stop_delay;
        if (ready !== 1'b1) fail("interval launched while not ready");
        @(posedge clk);
        #(phase);
        dis_a_edges = 0;
        dis_b_edges = 0;
        start_delay = interval_ps < 0.0 ? -interval_ps / 1000.0 : 0.0;
        stop_delay  = interval_ps > 0.0 ? interval_ps / 1000.0 : 0.0;
        stop_time   = $realtime + stop_delay;
        fork
            begin
                #(start_delay) start = 1'b1;
                #(width) start = 1'b0;
            end
            begin
                #(stop_delay) stop = 1'b1;
                #(width) stop = 1'b0;
            end
            if (second) begin
                #(stop_delay + 6.0);
                if (start) fail("second START overlaps the first");
                start = 1'b1;
                #1.0 start = 1'b0;
            end
        join_none
    endtask

    // Loop and re-arming order from the first loop edge, one row per period.
    // Columns are ped, arm, dis_a, dis_b, ready and done.
    function automatic logic [5:0] loop_order(input integer period);
        case (period)
            0, 2, 4: return 6'b000100;
            1, 3:    return 6'b001000;
            5:       return 6'b100000;
            6:       return 6'b110001;
            default: return 6'b010010;
        endcase
    endfunction

    task automatic convert(input real interval_ps, input real phase,
                           input real width = 1.0, input bit second = 1'b0);
        integer expected;
        integer periods;
        logic [5:0] seen;
        logic [5:0] result;
        expected = expected_code(interval_ps);
        launch(interval_ps, phase, width, second);
        conversions = conversions + 1;

        periods = 0;
        while (dis_b !== 1'b1 && periods < START_LIMIT) begin
            @(negedge clk);
            periods = periods + 1;
        end
        if (dis_b !== 1'b1) begin
            fail($sformatf("T = %0.1f ps: no loop within %0d periods", interval_ps, START_LIMIT));
            return;
        end

        for (int k = 0; k < 8; k++) begin
            if (k > 0) @(negedge clk);
            seen = {ped, arm, dis_a, dis_b, ready, done};
            if (seen !== loop_order(k))
                fail($sformatf("T = %0.1f ps, loop period %0d: ped arm dis_a dis_b ready done = %b, expected %b",
                               interval_ps, k, seen, loop_order(k)));
            if (k == 6 && code !== expected[5:0])
                fail($sformatf("T = %0.1f ps: code %0d, expected %0d", interval_ps, code, expected));
            if (k == 7 && code !== result)
                fail($sformatf("T = %0.1f ps: code changed at the arming", interval_ps));
            result = code;
        end

        if (dis_a_edges != 2 || dis_b_edges != 3)
            fail($sformatf("T = %0.1f ps: %0d dis_a and %0d dis_b pulses, expected 2 and 3",
                           interval_ps, dis_a_edges, dis_b_edges));
        if (done_time - stop_time > slowest) slowest = done_time - stop_time;
        if (done_time - stop_time > 50.0)
            fail($sformatf("T = %0.1f ps: conversion took %0.1f ns", interval_ps,
                           done_time - stop_time));
    endtask

    // Armed with no conversion for a while, as after a lost pair of edges
    task automatic check_idle(input string reason);
        dis_a_edges = 0;
        dis_b_edges = 0;
        cycles(IDLE_CHECK);
        if (ready !== 1'b1 || arm !== 1'b1 || dis_a_edges != 0 || dis_b_edges != 0)
            fail($sformatf("%s started a conversion", reason));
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
        check_wake(1'b0);

        // code centres and range ends, back to back
        for (int n = 0; n < 64; n++) intervals.push_back((n + 0.5) * LSB_PS);
        intervals.push_back(470.0);
        intervals.push_back(1000.0);
        intervals.push_back(-150.0);
        intervals.push_back(0.0);
        intervals.push_back(320.0);
        index = 0;
        foreach (intervals[i]) begin
            convert(intervals[i], 0.3 + (index % 9) * 0.41);
            index = index + 1;
        end

        // second START and long pulses
        convert(37.5, 0.9, 1.0, 1'b1);
        convert(162.5, 2.1, 1.0, 1'b1);
        convert(292.5, 3.3, 1.0, 1'b1);
        convert(87.5, 0.5, 20.0);
        convert(237.5, 1.7, 20.0);
        convert(-150.0, 2.5, 20.0);
        convert(470.0, 1.1, 20.0);

        // no hit in the first cycle
        cycles(200);
        if (ready !== 1'b1 || arm !== 1'b1 || dis_a || dis_b) fail("armed state left without a hit");
        convert(157.5, 1.0);

        // pedestal firing the arbiter in the core
        core.unmasked = 1'b1;
        pedestal_hits = 0;
        convert(132.5, 1.4);
        check_idle("hit during the arming pedestal");
        core.unmasked = 1'b0;
        if (pedestal_hits == 0) fail("core raised no hit during the pedestal");
        convert(132.5, 1.4);

        // hit cleared late after ped rises
        core.mask_delay = 6.0;
        convert(212.5, 0.6);
        check_idle("late-cleared hit");
        core.mask_delay = 0.3;
        convert(212.5, 0.6);

        // power-down in cycle 3
        launch(82.5, 1.0, 1.0, 1'b0);
        @(posedge dis_a);
        #1.0 pd_in = 1'b1;
        #0.1;
        if (pd !== 1'b1) fail("pd not raised at once in a conversion");
        if (arm || ped || dis_a || dis_b || ready) fail("conversion not stopped by PD");
        cycles(10);
        if (done !== 1'b0) fail("done raised by an aborted conversion");
        #1.0 pd_in = 1'b0;
        check_release();
        check_wake(1'b0);
        convert(82.5, 2.0);

        // power-down after ped rises, before the finish edge
        launch(17.5, 1.0, 1.0, 1'b0);
        @(posedge ped);
        #1.0 pd_in = 1'b1;
        #0.1;
        if (arm || ped || dis_a || dis_b || ready) fail("pair resets not stopped by PD");
        cycles(5);
        if (done !== 1'b0 || code !== 6'd16) fail("aborted conversion changed the result");
        #1.0 pd_in = 1'b0;
        check_release();
        check_wake(1'b0);

        // power-down in the arming period with the clock stopped, code kept
        launch(82.5, 2.0, 1.0, 1'b0);
        @(posedge done);
        cycles(1);
        clock_on = 1'b0;
        #(10 * PERIOD);
        pd_in = 1'b1;
        #0.1;
        if (pd !== 1'b1) fail("pd not raised with the clock stopped");
        if (arm || ped || ready) fail("still armed in power-down");
        if (done !== 1'b1 || code !== 6'd16) fail("result lost in power-down");
        #(5 * PERIOD);
        pd_in = 1'b0;
        #(5 * PERIOD);
        if (pd !== 1'b1) fail("pd released without a clock");
        #1.0 clock_on = 1'b1;
        check_release();
        check_wake(1'b1);
        convert(302.5, 0.7);

        // reset while armed
        #1.0 rst_n = 1'b0;
        #0.1;
        if (pd !== 1'b1 || done !== 1'b0 || code !== 6'd0 || arm || ped) fail("reset not applied at once");
        cycles(3);
        #1.0 rst_n = 1'b1;
        check_release();
        check_wake(1'b0);
        convert(242.5, 1.6);

        cycles(4);
        if (core.protocol_errors != 0)
            fail($sformatf("%0d core protocol errors", core.protocol_errors));
        $display("conversions = %0d", conversions);
        $display("slowest_conversion_ns = %0.1f", slowest);
        $display("back_to_back_period_ns = %0.1f", fastest_repeat);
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
