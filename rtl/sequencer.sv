// ------------------------------------------------------------------
// sequencer.sv   conversion sequencer of the cyclic TDC
// ------------------------------------------------------------------
`timescale 1ps / 1ps

// The port bit is an escaped identifier because bit is a SystemVerilog
// keyword. Netlists and SPICE decks see it as plain "bit".
module sequencer #(
    parameter int WAKE_COUNT = 28
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd_in,
    input  logic       hit,
    input  logic       \bit ,
    output logic       pd,
    output logic       arm,
    output logic       dis_a,
    output logic       dis_b,
    output logic       ped,
    output logic [5:0] code,
    output logic       done,
    output logic       ready
);

    localparam int COUNT_BITS  = $clog2(WAKE_COUNT) > 3 ? $clog2(WAKE_COUNT) : 3;
    localparam int LOOP_EDGES  = 6;
    localparam int PED_PERIODS = 8;

    typedef enum logic [1:0] {
        WAIT   = 2'd0,
        ARMING = 2'd1,
        ARMED  = 2'd2,
        LOOP   = 2'd3
    } state_t;

    state_t                state;
    logic [COUNT_BITS-1:0] count;
    logic                  pd_sync;
    logic [1:0]            hit_sync;
    logic                  bit_sample;
    logic                  overflow;
    logic [4:0]            binary;
    logic                  loop_bit;
    logic                  finish;
    logic                  armed_now;

    // awake_n gates an asynchronous clear, so PD and RST_N act without a clock
    wire awake_n = rst_n & ~pd_in;

    // ---------------------------------------------------------------
    // power-down synchroniser
    // ---------------------------------------------------------------
    always_ff @(posedge clk or negedge awake_n)
        if (!awake_n) {pd, pd_sync} <= 2'b11;
        else          {pd, pd_sync} <= {pd_sync, 1'b0};

    // ---------------------------------------------------------------
    // core samples
    // ---------------------------------------------------------------
    // hit and bit reach only these flops, so the core may settle them late
    // in the period. In the loop the first hit stage is also the read of
    // each cycle, and the bits are used one edge after they are read.
    // The hit stages are held clear while ped is high, because the core
    // clears its own hit only some time after ped rises, and a stale hit
    // must never start a conversion.
    always_ff @(posedge clk or negedge awake_n)
        if (!awake_n) begin
            hit_sync   <= 2'b00;
            bit_sample <= 1'b0;
        end else begin
            hit_sync   <= ped ? 2'b00 : {hit_sync[0], hit};
            bit_sample <= \bit ;
        end

    // ---------------------------------------------------------------
    // phase control
    // ---------------------------------------------------------------
    // A missing hit at a read edge means the residue is still growing, so
    // that bit and every later one is taken as 1.
    assign loop_bit = (hit_sync[0] && !overflow) ? bit_sample : 1'b1;

    always_ff @(posedge clk or negedge awake_n)
        if (!awake_n) begin
            state    <= WAIT;
            count    <= '0;
            arm      <= 1'b0;
            ready    <= 1'b0;
            dis_a    <= 1'b0;
            dis_b    <= 1'b0;
            ped      <= 1'b0;
            overflow <= 1'b0;
            binary   <= '0;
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

                // pedestal and role of pair A
                ARMING: begin
                    state <= ARMED;
                    ped   <= 1'b0;
                    ready <= 1'b1;
                end

                // first cycle, START and STOP
                ARMED:
                    if (hit_sync[1]) begin
                        state    <= LOOP;
                        count    <= '0;
                        arm      <= 1'b0;
                        ready    <= 1'b0;
                        dis_b    <= 1'b1;
                        overflow <= 1'b0;
                        binary   <= {4'b0, bit_sample};
                    end

                // cycles 2 to 6, pair resets, then the next arming
                LOOP: begin
                    count <= count + 1'b1;
                    if (count < COUNT_BITS'(LOOP_EDGES - 2)) begin
                        dis_a <= dis_b;
                        dis_b <= dis_a;
                    end else begin
                        dis_a <= 1'b0;
                        dis_b <= 1'b0;
                        ped   <= 1'b1;
                    end
                    if (count != '0) begin
                        overflow <= overflow | ~hit_sync[0];
                        binary   <= {binary[3:0], binary[0] ^ ~loop_bit};
                    end
                    if (count == COUNT_BITS'(LOOP_EDGES - 1)) begin
                        state <= ARMING;
                        arm   <= 1'b1;
                    end
                end

            endcase
        end

    // ---------------------------------------------------------------
    // code register
    // ---------------------------------------------------------------
    // Only RST_N clears the result, so a finished code stays readable while
    // the macro sleeps. PD aborts a running conversion before finish rises.
    assign finish    = (state == LOOP) && (count == COUNT_BITS'(LOOP_EDGES - 1)) && !pd;
    assign armed_now = (state == ARMING) && !pd;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            code <= '0;
            done <= 1'b0;
        end else if (finish) begin
            code <= {binary, binary[0] ^ ~loop_bit};
            done <= 1'b1;
        end else if (armed_now) begin
            done <= 1'b0;
        end

endmodule
