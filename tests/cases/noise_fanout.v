// An inverter output that feeds an XOR and a second inverter, and two primary outputs.
module noise_fanout (
    input  wire a,
    input  wire b,
    output wire y,
    output wire z
);
    wire n1;

    INV u_inv1 (.A(a), .Y(n1));
    XOR2 u_xor (.A(n1), .B(b), .X(y));
    INV u_inv2 (.A(n1), .Y(z));
endmodule
