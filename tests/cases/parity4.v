// Four-bit parity chain of three XORs driving a chain of five inverters.
module parity4 (
    input  wire a0,
    input  wire a1,
    input  wire a2,
    input  wire a3,
    output wire y
);
    wire x1, x2, x3;
    wire n1, n2, n3, n4;

    XOR2 u_xor1 (.A(a0), .B(a1), .X(x1));
    XOR2 u_xor2 (.A(x1), .B(a2), .X(x2));
    XOR2 u_xor3 (.A(x2), .B(a3), .X(x3));

    INV u_inv1 (.A(x3), .Y(n1));
    INV u_inv2 (.A(n1), .Y(n2));
    INV u_inv3 (.A(n2), .Y(n3));
    INV u_inv4 (.A(n3), .Y(n4));
    INV u_inv5 (.A(n4), .Y(y));
endmodule
