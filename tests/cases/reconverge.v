// a reaches both pins of the AND, directly and through two inverters.
module reconverge (input wire a, output wire y);
    wire n1, n2;

    INV u_inv1 (.A(a), .Y(n1));
    INV u_inv2 (.A(n1), .Y(n2));
    AND2 u_and1 (.A(a), .B(n2), .X(y));
endmodule
