// Reset test of the sequencer: no output may be unknown once rst_n has been released.
`timescale 1ns / 1ps

module sequencer_reset_tb;

    localparam int RESET_CYCLES = 4;
    localparam int IDLE_CYCLES  = 10;
    localparam int SEQUENCE_CYCLES = 20 + 2 + 128;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        start;
    logic        bs;
    logic [1:0]  len;
    logic        en, run, chop, int_rst, done;
    logic [11:0] result;

    // Output bits read as x or z, summed over every sample: one bit unknown in three samples counts 3
    int unknown_outputs = 0;
    int samples = 0;
    bit watching = 1'b0;

    sequencer dut (.*);

    always #500 clk = ~clk;

    // SAMPLING
    // 100 ns before every clock edge once rst_n has been released
    always @(clk) begin
        logic [16:0] outputs;
        #400;
        if (watching) begin
            outputs = {en, run, chop, int_rst, done, result};
            samples++;
            for (int index = 0; index < $bits(outputs); index++)
                if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1)
                    unknown_outputs++;
        end
    end

    // STIMULUS
    // Every input unknown while rst_n is held low from time zero. After the release, len and bs
    // stay unknown until they are used.
    initial begin
        rst_n = 1'b0;
        start = 1'bx;
        bs = 1'bx;
        len = 2'bx;
        repeat (RESET_CYCLES) @(posedge clk);
        #250;
        rst_n = 1'b1;
        watching = 1'b1;
        start = 1'b0;

        repeat (IDLE_CYCLES) @(posedge clk);
        #50;
        len = 2'd0;
        start = 1'b1;
        @(posedge clk);
        #50;
        start = 1'b0;
        len = 2'bx;

        repeat (22) @(posedge clk);
        #50;
        for (int cycle = 0; cycle < SEQUENCE_CYCLES; cycle++) begin
            bs = cycle * 5 % 7 < 3;
            @(posedge clk);
            #50;
        end
        bs = 1'bx;
        repeat (IDLE_CYCLES) @(posedge clk);
        #500;

        if (samples == 0)
            $fatal(1, "no output was sampled");
        $display("unknown_outputs = %0d samples = %0d", unknown_outputs, samples);
        $finish;
    end

endmodule
