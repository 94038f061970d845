// Kit-neutral test cells
module XOR2 (input wire A, input wire B, output wire X);
    assign X = A ^ B;
endmodule

module INV (input wire A, output wire Y);
    assign Y = ~A;
endmodule
