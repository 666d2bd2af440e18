// ------------------------------------------------------------------
// tb_reset.sv   unknown outputs of the sequencer after reset
// ------------------------------------------------------------------
`timescale 1ns / 1ps

module tb_reset;

    localparam real PERIOD = 4.0;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        pd_in = 1'b0;
    logic        hit = 1'b0;
    logic        \bit  = 1'b0;
    logic [11:0] outputs;
    integer      unknown;

    sequencer dut (
        .clk   (clk),
        .rst_n (rst_n),
        .pd_in (pd_in),
        .hit   (hit),
        .\bit  (\bit ),
        .pd    (outputs[11]),
        .arm   (outputs[10]),
        .run   (outputs[9]),
        .ped   (outputs[8]),
        .code  (outputs[7:2]),
        .done  (outputs[1]),
        .ready (outputs[0])
    );

    always #(PERIOD / 2) clk = ~clk;

    // Reset is released between edges, and the outputs are read after
    // four more edges, so a flop that reset misses has had time to show X.
    initial begin
        #(2.5 * PERIOD) rst_n = 1'b1;
        #(4 * PERIOD);
        unknown = 0;
        for (int i = 0; i < $bits(outputs); i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown = unknown + 1;
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
