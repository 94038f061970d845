// parity4 with its instances listed from the output back to the inputs, in the older port style.
module shuffled (a0, a1, a2, a3, y);
    input a0, a1, a2, a3;
    output y;
    wire x1, x2, x3;
    wire n1, n2, n3, n4;

    INV u_inv5 (.A(n4), .Y(y));
    INV u_inv4 (.A(n3), .Y(n4));
    INV u_inv3 (.A(n2), .Y(n3));
    INV u_inv2 (.A(n1), .Y(n2));
    INV u_inv1 (.A(x3), .Y(n1));
    XOR2 u_xor3 (.A(x2), .B(a3), .X(x3));
    XOR2 u_xor2 (.A(x1), .B(a2), .X(x2));
    XOR2 u_xor1 (.A(a0), .B(a1), .X(x1));
endmodule
