// ------------------------------------------------------------------
// tdc_core_model.sv   behavioural self-timed core for the logic bench
// ------------------------------------------------------------------
`timescale 1ns / 1ps

module tdc_core_model #(
    parameter real GAIN          = 2.0,    // time-amplifier gain
    parameter real TREF          = 0.160,  // ns
    parameter real HIT_DELAY     = 2.0,    // ns, discharge start to strobe at zero residue
    parameter real LOOP_DELAY    = 0.4,    // ns, strobe to the next discharge start
    parameter real RESIDUE_LIMIT = 2.0,    // ns, largest residue the amplifier holds
    parameter real BIT_SKEW      = 0.1,    // ns, bit settles before hit
    parameter real SETTLE        = 0.2     // ns, allowed skew of outputs from one clk edge
) (
    input  logic pd,
    input  logic arm,
    input  logic run,
    input  logic ped,
    input  logic start,
    input  logic stop,
    output logic hit,
    output logic \bit
);

    // Settings, changed by the testbench between conversions. mask_delay
    // is the time from ped rising to the cleared hit and bit latches. With
    // unmasked set, the arming pedestal fires the arbiter and raises hit
    // until ped falls. lost_strobe, if not 0, is the strobe of a conversion
    // that never comes.
    real    hit_delay;
    real    loop_delay;
    real    mask_delay;
    bit     unmasked;
    integer lost_strobe;

    real    residue;
    real    start_time;
    real    stop_time;
    bit     start_seen;
    bit     stop_seen;
    bit     stale;
    integer ticket;
    integer strobes;
    integer cycles;
    integer discharges;
    integer protocol_errors;
    integer pedestals;

    initial begin
        hit_delay       = HIT_DELAY;
        loop_delay      = LOOP_DELAY;
        mask_delay      = 0.3;
        unmasked        = 1'b0;
        lost_strobe     = 0;
        hit             = 1'b0;
        \bit            = 1'b0;
        residue         = 0.0;
        start_seen      = 1'b0;
        stop_seen       = 1'b0;
        stale           = 1'b0;
        ticket          = 0;
        strobes         = 0;
        cycles          = 0;
        discharges      = 0;
        protocol_errors = 0;
        pedestals       = 0;
    end

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    function automatic real positive(input real value);
        return value > 0.0 ? value : 0.0;
    endfunction

    // ---------------------------------------------------------------
    // strobe and self-timed loop
    // ---------------------------------------------------------------
    // One ticket covers the whole chain of a conversion, so ped or pd ends
    // every strobe and discharge still on its way.
    task automatic strobe_after(input real delay);
        integer mine;
        real    value;
        mine  = ticket;
        value = residue;
        fork
            begin
                #(delay - BIT_SKEW);
                if (ticket == mine && strobes + 1 != lost_strobe) begin
                    \bit = value > 0.0;
                    #(BIT_SKEW);
                    if (ticket == mine) strobe(mine);
                end
            end
        join_none
    endtask

    // The pair toggle reads run at the strobe itself, before hit has
    // reached the sequencer.
    task automatic strobe(input integer mine);
        logic looping;
        looping = run;
        hit     = 1'b1;
        strobes = strobes + 1;
        if (looping) begin
            #(loop_delay);
            if (ticket == mine) begin
                hit        = 1'b0;
                residue    = GAIN * magnitude(residue) - TREF;
                residue    = residue > RESIDUE_LIMIT ? RESIDUE_LIMIT : residue;
                cycles     = cycles + 1;
                discharges = discharges + 1;
                strobe_after(hit_delay + positive(residue));
            end
        end
    endtask

    // ---------------------------------------------------------------
    // power-down
    // ---------------------------------------------------------------
    always @(posedge pd) begin
        ticket     = ticket + 1;
        hit        = 1'b0;
        \bit       = 1'b0;
        stale      = 1'b0;
        start_seen = 1'b0;
        stop_seen  = 1'b0;
        strobes    = 0;
    end

    // ---------------------------------------------------------------
    // pair resets and arming pedestal
    // ---------------------------------------------------------------
    // A strobe or discharge still on its way when ped rises is dropped at
    // once, but the latches themselves clear only mask_delay later.
    always @(posedge ped) begin
        integer mine;
        ticket = ticket + 1;
        mine   = ticket;
        #(mask_delay);
        if (ticket == mine && ped) begin
            hit  = 1'b0;
            \bit = 1'b0;
        end
    end

    always @(posedge ped) begin
        #(SETTLE);
        if (run) protocol_errors = protocol_errors + 1;
    end

    always @(posedge run) begin
        #(SETTLE);
        if (pd || ped || !arm) protocol_errors = protocol_errors + 1;
    end

    always @(posedge arm) begin
        if (pd || !ped || run) protocol_errors = protocol_errors + 1;
        pedestals  = pedestals + 1;
        start_seen = 1'b0;
        stop_seen  = 1'b0;
        if (unmasked) begin
            #(hit_delay);
            if (ped) begin
                stale = 1'b1;
                \bit  = 1'b1;
                hit   = 1'b1;
            end
        end
    end

    always @(negedge ped) begin
        strobes = 0;
        #(mask_delay);
        if (stale) begin
            stale = 1'b0;
            hit   = 1'b0;
            \bit  = 1'b0;
        end
    end

    // ---------------------------------------------------------------
    // first cycle
    // ---------------------------------------------------------------
    // The core takes no START or STOP once a strobe has come since ped
    // fell, because arm stays high through the conversion.
    function automatic bit accepting();
        return !pd && arm && !ped && strobes == 0;
    endfunction

    task automatic first_cycle();
        if (start_seen && stop_seen) begin
            residue    = (stop_time - start_time) - TREF;
            cycles     = 1;
            discharges = 0;
            strobe_after(hit_delay + positive(residue) - positive(stop_time - start_time));
        end
    endtask

    always @(posedge start)
        if (accepting() && !start_seen) begin
            start_time = $realtime;
            start_seen = 1'b1;
            first_cycle();
        end

    always @(posedge stop)
        if (accepting() && !stop_seen) begin
            stop_time = $realtime;
            stop_seen = 1'b1;
            first_cycle();
        end

endmodule
