// A testbench that does not compile: the sequencer has no port named clock.
module broken_tb;
    logic clock;
    sequencer dut (.clock(clock));
endmodule
