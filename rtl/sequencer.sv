// ------------------------------------------------------------------
// sequencer.sv   conversion sequencer of the cyclic TDC
// ------------------------------------------------------------------
`timescale 1ps / 1ps

// The port bit is an escaped identifier because bit is a SystemVerilog
// keyword. Netlists and SPICE decks see it as plain "bit".
module sequencer #(
    parameter int WAKE_COUNT      = 28,
    parameter int TIMEOUT_PERIODS = 16
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd_in,
    input  logic       hit,
    input  logic       \bit ,
    output logic       pd,
    output logic       arm,
    output logic       run,
    output logic       ped,
    output logic [5:0] code,
    output logic       done,
    output logic       ready
);

    localparam int COUNT_BITS  = $clog2(WAKE_COUNT) > $clog2(TIMEOUT_PERIODS) ?
                                 $clog2(WAKE_COUNT) : $clog2(TIMEOUT_PERIODS);
    localparam int LOOP_HITS   = 6;
    localparam int STOP_HIT    = 5;
    localparam int PED_PERIODS = 8;

    typedef enum logic [2:0] {
        WAIT     = 3'd0,
        ARMING   = 3'd1,
        ARMED    = 3'd2,
        LOOP     = 3'd3,
        PEDESTAL = 3'd4
    } state_t;

    state_t                state;
    logic [COUNT_BITS-1:0] count;
    logic                  pd_sync;
    logic                  run_enable;
    logic [STOP_HIT-2:0]   hits;
    logic                  run_stop;
    logic                  fifth;
    logic                  last;
    logic [LOOP_HITS-1:0]  reflected;
    logic [1:0]            started_sync;
    logic [1:0]            last_sync;
    logic                  timed_out;
    logic                  finish;

    // awake_n gates an asynchronous clear, so PD and RST_N act without a clock
    wire awake_n = rst_n & ~pd_in;

    // ---------------------------------------------------------------
    // power-down synchroniser
    // ---------------------------------------------------------------
    always_ff @(posedge clk or negedge awake_n)
        if (!awake_n) {pd, pd_sync} <= 2'b11;
        else          {pd, pd_sync} <= {pd_sync, 1'b0};

    // ---------------------------------------------------------------
    // hit domain
    // ---------------------------------------------------------------
    // The core's strobes clock these flops, since a hit pulse is shorter
    // than a clk period. The flags that cross to clk, started and last, are
    // each a single flop output.
    wire loop_clear_n = awake_n & ~ped;
    wire started      = hits[0];

    // run_stop is clocked straight from the pin, so that run falls within
    // 1.0 ns of the fifth strobe at the slow corner, and so is the count
    // that feeds it.
    always_ff @(posedge hit or negedge loop_clear_n)
        if (!loop_clear_n) begin
            hits     <= '0;
            run_stop <= 1'b0;
        end else begin
            hits     <= {hits[STOP_HIT-3:0], 1'b1};
            run_stop <= hits[STOP_HIT-2];
        end

    // bit is valid only 0.1 ns before hit at the pin, less than a flop's
    // setup time at the slow corner, so the bits and the later flags are
    // clocked one gate after the strobe. The gate holds their clock high
    // outside the loop, so a stale hit that is still high when run_enable
    // rises gives them no edge. fifth repeats run_stop there, which then
    // drives the run gate alone.
    wire loop_hit = hit | ~run_enable;

    always_ff @(posedge loop_hit or negedge loop_clear_n)
        if (!loop_clear_n) begin
            fifth     <= 1'b0;
            last      <= 1'b0;
            reflected <= '0;
        end else begin
            fifth     <= hits[STOP_HIT-2];
            last      <= fifth;
            reflected <= {reflected[LOOP_HITS-2:0], \bit };
        end

    // The core starts the next discharge at each strobe while run is high,
    // so run falls straight from the fifth hit, with no clock edge between.
    assign run = run_enable & ~run_stop;

    // ---------------------------------------------------------------
    // flag synchronisers
    // ---------------------------------------------------------------
    always_ff @(posedge clk or negedge awake_n)
        if (!awake_n) begin
            started_sync <= 2'b00;
            last_sync    <= 2'b00;
        end else begin
            started_sync <= {started_sync[0], started};
            last_sync    <= {last_sync[0], last};
        end

    // ---------------------------------------------------------------
    // phase control
    // ---------------------------------------------------------------
    assign timed_out = (count == COUNT_BITS'(TIMEOUT_PERIODS - 1));
    assign finish    = (state == LOOP) && (last_sync[1] || timed_out);

    always_ff @(posedge clk or negedge awake_n)
        if (!awake_n) begin
            state      <= WAIT;
            count      <= '0;
            arm        <= 1'b0;
            ready      <= 1'b0;
            ped        <= 1'b0;
            run_enable <= 1'b0;
        end else if (pd) begin
            state <= WAIT;
            count <= '0;
        end else begin
            case (state)

                // wake count, both pairs held in reset over its last periods
                WAIT:
                    if (count == COUNT_BITS'(WAKE_COUNT - 1)) begin
                        state <= ARMING;
                        arm   <= 1'b1;
                    end else begin
                        count <= count + 1'b1;
                        if (count == COUNT_BITS'(WAKE_COUNT - PED_PERIODS - 1)) ped <= 1'b1;
                    end

                // end of the pedestal
                ARMING: begin
                    state      <= ARMED;
                    ped        <= 1'b0;
                    ready      <= 1'b1;
                    run_enable <= 1'b1;
                end

                // first cycle, START and STOP
                ARMED: begin
                    count <= '0;
                    if (started_sync[1]) begin
                        state <= LOOP;
                        ready <= 1'b0;
                    end
                end

                // self-timed cycles 2 to 6, then the time-out
                LOOP: begin
                    count <= count + 1'b1;
                    if (finish) begin
                        state      <= PEDESTAL;
                        ped        <= 1'b1;
                        arm        <= 1'b0;
                        run_enable <= 1'b0;
                    end
                end

                // pair resets before the next arming
                PEDESTAL: begin
                    state <= ARMING;
                    arm   <= 1'b1;
                end

                default:
                    state <= WAIT;

            endcase
        end

    // ---------------------------------------------------------------
    // code register
    // ---------------------------------------------------------------
    // Only RST_N clears the result, so a finished code stays readable while
    // the macro sleeps. The bits of the hit domain have been still for at
    // least a period when last_sync is seen, so they are read directly. A
    // loop that times out reads as out of range.
    function automatic logic [5:0] to_binary(input logic [5:0] gray);
        to_binary[5] = gray[5];
        for (int k = 4; k >= 0; k = k - 1) to_binary[k] = to_binary[k+1] ^ ~gray[k];
    endfunction

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            code <= '0;
            done <= 1'b0;
        end else if (finish) begin
            code <= last_sync[1] ? to_binary(reflected) : 6'd63;
            done <= 1'b1;
        end else if (state == ARMING) begin
            done <= 1'b0;
        end

endmodule
