// A three-input XOR, whose A path rises with B and C both low or both high.
module xor3 (input wire a, input wire b, input wire c, output wire y);
    XOR3 u_xor1 (.A(a), .B(b), .C(c), .X(y));
endmodule
