// An inverter chain with a cell that neither the cell map nor the library knows.
module noise_unknown (
    input  wire a,
    output wire y
);
    wire n1;

    INV u_inv1 (.A(a), .Y(n1));
    AND2 u_and (.A(n1), .B(a), .X(y));
endmodule
