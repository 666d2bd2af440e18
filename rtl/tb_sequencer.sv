// ------------------------------------------------------------------
// tb_sequencer.sv   self-checking sequencer testbench with core model
// ------------------------------------------------------------------
`timescale 1ns / 1ps

module tb_sequencer;

    localparam int  WAKE_COUNT      = 28;
    localparam int  PED_PERIODS     = 8;
    localparam int  TIMEOUT_PERIODS = 16;
    localparam int  LOOP_HITS       = 6;
    localparam int  STOP_HIT        = 5;
    localparam real PERIOD          = 4.0;
    localparam real LSB_PS          = 5.0;
    localparam real RUN_LIMIT       = 1.0;   // ns from the fifth hit to run low
    localparam real TIME_LIMIT      = 50.0;  // ns from STOP to done
    localparam int  START_LIMIT     = 8;     // clock periods from STOP to ready low
    localparam int  IDLE_CHECK      = 20;    // periods armed with no conversion expected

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
    logic       run;
    logic       ped;
    logic [5:0] code;
    logic       done;
    logic       ready;

    integer failures = 0;
    integer conversions = 0;
    integer timeouts = 0;
    integer loop_hits = 0;
    integer pedestal_hits = 0;
    real    stop_time = 0.0;
    real    stop_hit_time = 0.0;
    real    done_time = 0.0;
    real    last_done = -1.0;
    real    slowest = 0.0;
    real    slowest_run_fall = 0.0;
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
        .run   (run),
        .ped   (ped),
        .code  (code),
        .done  (done),
        .ready (ready)
    );

    tdc_core_model core (
        .pd    (pd),
        .arm   (arm),
        .run   (run),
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

    // Core speeds, from fast cycles of about 1.5 ns to slow ones of about
    // 4 ns, and 6 ns once an out-of-range residue is held at its limit.
    task automatic set_speed(input integer n);
        case (n % 4)
            0:       core.hit_delay = 1.1;
            1:       core.hit_delay = 3.6;
            2:       core.hit_delay = 2.0;
            default: core.hit_delay = 2.8;
        endcase
        core.loop_delay = 0.2 + 0.1 * (n % 4);
    endtask

    // ---------------------------------------------------------------
    // invariants
    // ---------------------------------------------------------------
    always @(negedge clk)
        if (rst_n) begin
            if (ready && (!arm || ped))         fail("ready without arm, or with ped");
            if (run && (ped || !arm))           fail("run high with ped or without arm");
            if (arm && !ready && !ped && done)  fail("done high in a conversion");
            if (done && ready)                  fail("done and ready both high");
            if (pd && (arm | run | ped | ready))
                                                fail("core driven in power-down");
        end

    always @(posedge hit)
        if (ped) begin
            pedestal_hits = pedestal_hits + 1;
        end else begin
            loop_hits = loop_hits + 1;
            if (loop_hits < STOP_HIT && run !== 1'b1)
                fail($sformatf("run low at hit %0d", loop_hits));
            if (loop_hits == STOP_HIT) stop_hit_time = $realtime;
            if (loop_hits > STOP_HIT && run !== 1'b0)
                fail($sformatf("run high at hit %0d", loop_hits));
        end

    always @(negedge run)
        if (loop_hits == STOP_HIT && !pd) begin
            if ($realtime - stop_hit_time > slowest_run_fall)
                slowest_run_fall = $realtime - stop_hit_time;
            if ($realtime - stop_hit_time > RUN_LIMIT)
                fail($sformatf("run fell %0.3f ns after the fifth hit", $realtime - stop_hit_time));
        end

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
    // period that starts j edges later. Columns are ped, arm, run, ready
    // and done.
    task automatic check_wake(input bit done_expected);
        logic [4:0] expected;
        logic [4:0] seen;
        for (int j = 0; j <= WAKE_COUNT + 1; j++) begin
            @(negedge clk);
            if (j < WAKE_COUNT - PED_PERIODS) expected = {4'b0000, done_expected};
            else if (j < WAKE_COUNT)          expected = {4'b1000, done_expected};
            else if (j == WAKE_COUNT)         expected = {4'b1100, done_expected};
            else                              expected = 5'b01110;
            seen = {ped, arm, run, ready, done};
            if (seen !== expected)
                fail($sformatf("wake period %0d: ped arm run ready done = %b, expected %b",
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
        loop_hits   = 0;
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

    // Finish and re-arming order from the period in which ped rises, one
    // row per period. Columns are ped, arm, run, ready and done.
    function automatic logic [4:0] finish_order(input integer period);
        case (period)
            0:       return 5'b10001;
            1:       return 5'b11001;
            default: return 5'b01110;
        endcase
    endfunction

    // A strobe lost by the core ends the conversion at the time-out with
    // code 63, after one loop discharge for each strobe that came.
    task automatic convert(input real interval_ps, input real phase,
                           input real width = 1.0, input bit second = 1'b0);
        integer expected;
        integer expected_discharges;
        integer periods;
        bit     timing_out;
        logic [4:0] seen;
        logic [5:0] result;

        timing_out          = core.lost_strobe > 1;
        expected            = timing_out ? 63 : expected_code(interval_ps);
        expected_discharges = timing_out ? core.lost_strobe - 1 : LOOP_HITS - 1;
        launch(interval_ps, phase, width, second);
        conversions = conversions + 1;
        if (timing_out) timeouts = timeouts + 1;

        periods = 0;
        while (ready !== 1'b0 && periods < START_LIMIT) begin
            @(negedge clk);
            periods = periods + 1;
        end
        if (ready !== 1'b0) begin
            fail($sformatf("T = %0.1f ps: no loop within %0d periods", interval_ps, START_LIMIT));
            return;
        end

        periods = 0;
        while (ped !== 1'b1 && periods <= TIMEOUT_PERIODS) begin
            if ({ped, arm, ready, done} !== 4'b0100)
                fail($sformatf("T = %0.1f ps, loop period %0d: ped arm ready done = %b, expected 0100",
                               interval_ps, periods, {ped, arm, ready, done}));
            @(negedge clk);
            periods = periods + 1;
        end
        if (ped !== 1'b1) begin
            fail($sformatf("T = %0.1f ps: no finish within %0d periods", interval_ps, periods));
            return;
        end
        if (timing_out && periods != TIMEOUT_PERIODS)
            fail($sformatf("T = %0.1f ps: time-out after %0d periods, expected %0d",
                           interval_ps, periods, TIMEOUT_PERIODS));

        for (int k = 0; k < 3; k++) begin
            if (k > 0) @(negedge clk);
            seen = {ped, arm, run, ready, done};
            if (seen !== finish_order(k))
                fail($sformatf("T = %0.1f ps, finish period %0d: ped arm run ready done = %b, expected %b",
                               interval_ps, k, seen, finish_order(k)));
            if (k == 0 && code !== expected[5:0])
                fail($sformatf("T = %0.1f ps: code %0d, expected %0d", interval_ps, code, expected));
            if (k > 0 && code !== result)
                fail($sformatf("T = %0.1f ps: code changed at the arming", interval_ps));
            result = code;
        end

        if (core.discharges != expected_discharges)
            fail($sformatf("T = %0.1f ps: %0d loop discharges, expected %0d", interval_ps,
                           core.discharges, expected_discharges));
        if (!timing_out) begin
            if (done_time - stop_time > slowest) slowest = done_time - stop_time;
            if (done_time - stop_time > TIME_LIMIT)
                fail($sformatf("T = %0.1f ps: conversion took %0.1f ns", interval_ps,
                               done_time - stop_time));
        end
    endtask

    // Armed with no conversion for a while, as after a lost pair of edges
    task automatic check_idle(input string reason);
        integer discharges;
        discharges = core.discharges;
        loop_hits  = 0;
        repeat (IDLE_CHECK) begin
            @(negedge clk);
            if (ready !== 1'b1 || arm !== 1'b1 || run !== 1'b1) begin
                fail($sformatf("%s started a conversion", reason));
                return;
            end
        end
        if (loop_hits != 0 || core.discharges != discharges)
            fail($sformatf("%s raised a hit or a discharge", reason));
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
            set_speed(index);
            convert(intervals[i], 0.3 + (index % 9) * 0.41);
            index = index + 1;
        end

        // out of range at the slowest core
        core.hit_delay = 3.6;
        convert(1000.0, 3.9);
        convert(470.0, 0.2);
        convert(-150.0, 1.3);

        // second START and long pulses
        set_speed(0);
        convert(37.5, 0.9, 1.0, 1'b1);
        set_speed(1);
        convert(162.5, 2.1, 1.0, 1'b1);
        set_speed(2);
        convert(292.5, 3.3, 1.0, 1'b1);
        convert(87.5, 0.5, 20.0);
        set_speed(3);
        convert(237.5, 1.7, 20.0);
        convert(-150.0, 2.5, 20.0);
        set_speed(1);
        convert(470.0, 1.1, 20.0);

        // no hit in the first cycle
        set_speed(2);
        cycles(200);
        if (ready !== 1'b1 || arm !== 1'b1 || run !== 1'b1) fail("armed state left without a hit");
        convert(157.5, 1.0);

        // lost strobes, each ended by the time-out
        for (int lost = 2; lost <= LOOP_HITS; lost++) begin
            set_speed(lost);
            core.lost_strobe = lost;
            convert(112.5, 0.4 + 0.5 * lost);
            core.lost_strobe = 0;
            convert(112.5, 0.4 + 0.5 * lost);
        end

        // pedestal firing the arbiter in the core
        set_speed(2);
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
        wait (loop_hits == 2);
        #1.0 pd_in = 1'b1;
        #0.1;
        if (pd !== 1'b1) fail("pd not raised at once in a conversion");
        if (arm || run || ped || ready) fail("conversion not stopped by PD");
        cycles(10);
        if (done !== 1'b0) fail("done raised by an aborted conversion");
        #1.0 pd_in = 1'b0;
        check_release();
        check_wake(1'b0);
        convert(82.5, 2.0);

        // power-down after ped rises, in the re-arming pedestal
        launch(17.5, 1.0, 1.0, 1'b0);
        @(posedge ped);
        #1.0 pd_in = 1'b1;
        #0.1;
        if (arm || run || ped || ready) fail("pair resets not stopped by PD");
        cycles(5);
        if (done !== 1'b1 || code !== 6'd3) fail("finished result lost in power-down");
        #1.0 pd_in = 1'b0;
        check_release();
        check_wake(1'b1);

        // power-down in the arming period with the clock stopped, code kept
        launch(82.5, 2.0, 1.0, 1'b0);
        @(posedge done);
        cycles(2);
        clock_on = 1'b0;
        #(10 * PERIOD);
        pd_in = 1'b1;
        #0.1;
        if (pd !== 1'b1) fail("pd not raised with the clock stopped");
        if (arm || run || ped || ready) fail("still armed in power-down");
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
        if (pd !== 1'b1 || done !== 1'b0 || code !== 6'd0 || arm || run || ped)
            fail("reset not applied at once");
        cycles(3);
        #1.0 rst_n = 1'b1;
        check_release();
        check_wake(1'b0);
        convert(242.5, 1.6);

        cycles(4);
        if (core.protocol_errors != 0)
            fail($sformatf("%0d core protocol errors", core.protocol_errors));
        $display("conversions = %0d", conversions);
        $display("timeouts = %0d", timeouts);
        $display("slowest_conversion_ns = %0.1f", slowest);
        $display("slowest_run_fall_ns = %0.3f", slowest_run_fall);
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
