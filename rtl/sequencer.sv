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
    output logic       ped_a,
    output logic       ped_b,
    output logic       ped_m,
    output logic [5:0] code,
    output logic       done,
    output logic       ready
);

    localparam int COUNT_BITS = $clog2(WAKE_COUNT) > 3 ? $clog2(WAKE_COUNT) : 3;
    localparam int LOOP_EDGES = 6;
    localparam int ARM_STEPS  = 6;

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
    logic                  precharge;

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
    always_ff @(posedge clk or negedge awake_n)
        if (!awake_n) begin
            hit_sync   <= 2'b00;
            bit_sample <= 1'b0;
        end else begin
            hit_sync   <= {hit_sync[0], hit};
            bit_sample <= \bit ;
        end

    // ---------------------------------------------------------------
    // phase control
    // ---------------------------------------------------------------
    // A missing hit at a read edge means the residue is still growing, so
    // that bit and every later one is taken as 1.
    assign loop_bit = (hit_sync[0] && !overflow) ? bit_sample : 1'b1;

    localparam int PRECHARGE_FIRST = WAKE_COUNT > 14 ? WAKE_COUNT - 14 : 0;
    assign precharge = (count >= COUNT_BITS'(PRECHARGE_FIRST)) && (count < COUNT_BITS'(WAKE_COUNT - 3));

    always_ff @(posedge clk or negedge awake_n)
        if (!awake_n) begin
            state    <= WAIT;
            count    <= '0;
            arm      <= 1'b0;
            ready    <= 1'b0;
            dis_a    <= 1'b0;
            dis_b    <= 1'b0;
            ped_a    <= 1'b0;
            ped_b    <= 1'b0;
            ped_m    <= 1'b0;
            overflow <= 1'b0;
            binary   <= '0;
        end else if (pd) begin
            state <= WAIT;
            count <= '0;
        end else begin
            case (state)

                // wake count
                // The capacitors come out of power-down at vssa, further from the reset
                // level than one self-timed reset can bring them, so the last periods of the
                // wake count repeat the resets of both pairs before the real arming.
                WAIT:
                    if (count == COUNT_BITS'(WAKE_COUNT - 1)) begin
                        state <= ARMING;
                        count <= '0;
                        ped_a <= 1'b1;
                    end else begin
                        count <= count + 1'b1;
                        ped_a <= precharge && (count[1:0] == 2'd0);
                        ped_b <= precharge && (count[1:0] == 2'd2);
                    end

                // pedestals A, B and main A, one period each with a gap
                ARMING: begin
                    count <= count + 1'b1;
                    ped_a <= 1'b0;
                    ped_b <= (count == 3'd1);
                    ped_m <= (count == 3'd3);
                    if (count == 3'(ARM_STEPS - 1)) begin
                        state <= ARMED;
                        arm   <= 1'b1;
                        ready <= 1'b1;
                    end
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

                // cycles 2 to 6, then one idle period and re-arming
                LOOP: begin
                    count <= count + 1'b1;
                    if (count < 3'd4) begin
                        dis_a <= dis_b;
                        dis_b <= dis_a;
                    end else begin
                        dis_a <= 1'b0;
                        dis_b <= 1'b0;
                    end
                    if (count != 3'd0) begin
                        overflow <= overflow | ~hit_sync[0];
                        binary   <= {binary[3:0], binary[0] ^ ~loop_bit};
                    end
                    if (count == 3'(LOOP_EDGES - 1)) begin
                        state <= ARMING;
                        count <= '0;
                        ped_a <= 1'b1;
                    end
                end

            endcase
        end

    // ---------------------------------------------------------------
    // code register
    // ---------------------------------------------------------------
    // Only RST_N clears the result, so a finished code stays readable while
    // the macro sleeps. PD aborts a running conversion before finish rises.
    assign finish    = (state == LOOP) && (count == 3'(LOOP_EDGES - 1)) && !pd;
    assign armed_now = (state == ARMING) && (count == 3'(ARM_STEPS - 1)) && !pd;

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
