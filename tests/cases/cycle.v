// An XOR fed back through an inverter, which no topological order can hold.
module cycle (
    input  wire a,
    output wire y
);
    wire x, n;

    XOR2 u_xor1 (.A(a), .B(n), .X(x));
    INV u_inv1 (.A(x), .Y(n));
    INV u_inv2 (.A(n), .Y(y));
endmodule
