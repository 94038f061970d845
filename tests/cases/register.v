// A flip-flop, which no cell of a combinational library can build.
module register (input wire clk, input wire d, output reg q);
    always @(posedge clk)
        q <= d;
endmodule
