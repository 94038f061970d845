// A two-input AND gate.
module and2 (input wire a, input wire b, output wire y);
    assign y = a & b;
endmodule
