// A testbench that ends without its final line.
module silent_tb;
    initial $finish;
endmodule
