// One gate whose two inputs have unequal T_s in the made-up noise library.
module noise_gate (
    input  wire a,
    input  wire b,
    output wire y
);
    XOR2 u_xor (.A(a), .B(b), .X(y));
endmodule
