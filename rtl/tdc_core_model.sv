// ------------------------------------------------------------------
// tdc_core_model.sv   behavioural analog core for the logic bench
// ------------------------------------------------------------------
`timescale 1ns / 1ps

module tdc_core_model #(
    parameter real GAIN      = 2.0,    // time-amplifier gain
    parameter real TREF      = 0.160,  // ns
    parameter real HIT_DELAY = 2.0,    // ns, discharge start to hit at zero residue
    parameter real BIT_SKEW  = 0.02    // ns, bit settles before hit
) (
    input  logic pd,
    input  logic arm,
    input  logic dis_a,
    input  logic dis_b,
    input  logic ped,
    input  logic start,
    input  logic stop,
    output logic hit,
    output logic \bit
);

    // Fault options, set by the testbench. mask_delay is the time from ped
    // rising to the cleared hit and bit latches. With unmasked set, the
    // arming pedestal fires the arbiter and raises hit until ped falls.
    real    mask_delay;
    bit     unmasked;

    real    residue;
    real    start_time;
    real    stop_time;
    bit     start_seen;
    bit     stop_seen;
    bit     pending;
    bit     stale;
    integer ticket;
    integer protocol_errors;
    integer pedestals;
    integer cycles;

    initial begin
        mask_delay      = 0.3;
        unmasked        = 1'b0;
        hit             = 1'b0;
        \bit            = 1'b0;
        residue         = 0.0;
        start_seen      = 1'b0;
        stop_seen       = 1'b0;
        pending         = 1'b0;
        stale           = 1'b0;
        ticket          = 0;
        protocol_errors = 0;
        pedestals       = 0;
        cycles          = 0;
    end

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    function automatic real positive(input real value);
        return value > 0.0 ? value : 0.0;
    endfunction

    // ---------------------------------------------------------------
    // latch clear
    // ---------------------------------------------------------------
    // Each new discharge or a pending result is identified by a ticket, so
    // a result that arrives after the next clear is dropped.
    task automatic clear_latch();
        ticket  = ticket + 1;
        pending = 1'b0;
        stale   = 1'b0;
        hit     = 1'b0;
        \bit    = 1'b0;
    endtask

    task automatic answer(input real delay, input real value);
        integer mine;
        mine    = ticket;
        pending = 1'b1;
        fork
            begin
                #(delay - BIT_SKEW);
                if (ticket == mine) \bit = value > 0.0;
                #(BIT_SKEW);
                if (ticket == mine) begin
                    hit     = 1'b1;
                    pending = 1'b0;
                end
            end
        join_none
    endtask

    always @(posedge pd) begin
        clear_latch();
        start_seen = 1'b0;
        stop_seen  = 1'b0;
    end

    // ---------------------------------------------------------------
    // pair resets and arming pedestal
    // ---------------------------------------------------------------
    // A result still on its way when ped rises is dropped at once, but the
    // latches themselves clear only mask_delay later.
    always @(posedge ped) begin
        integer mine;
        if (dis_a || dis_b) protocol_errors = protocol_errors + 1;
        ticket  = ticket + 1;
        pending = 1'b0;
        mine    = ticket;
        #(mask_delay);
        if (ticket == mine && ped) begin
            hit  = 1'b0;
            \bit = 1'b0;
        end
    end

    always @(posedge arm) begin
        if (pd || !ped || dis_a || dis_b) protocol_errors = protocol_errors + 1;
        pedestals  = pedestals + 1;
        start_seen = 1'b0;
        stop_seen  = 1'b0;
        if (unmasked) begin
            #(HIT_DELAY);
            if (ped) begin
                stale = 1'b1;
                \bit  = 1'b1;
                hit   = 1'b1;
            end
        end
    end

    always @(negedge ped) begin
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
    function automatic bit accepting();
        return !pd && arm && !ped && !hit;
    endfunction

    task automatic first_cycle();
        if (start_seen && stop_seen) begin
            residue = (stop_time - start_time) - TREF;
            cycles  = 1;
            answer(HIT_DELAY + positive(residue) - positive(stop_time - start_time), residue);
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

    // ---------------------------------------------------------------
    // loop cycles
    // ---------------------------------------------------------------
    always @(posedge dis_a or posedge dis_b) begin
        if (pd || ped || (dis_a && dis_b)) protocol_errors = protocol_errors + 1;

        // A window that never closed left the new pair without a residue, so
        // the next bit is garbage. The sequencer must not trust it.
        if (pending) residue = 0.0;

        clear_latch();
        residue = GAIN * magnitude(residue) - TREF;
        cycles  = cycles + 1;
        answer(HIT_DELAY + positive(residue), residue);
    end

endmodule
