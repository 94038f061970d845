// Two inverters driving one net.
module noise_drivers (
    input  wire a,
    input  wire b,
    output wire y
);
    INV u_inv1 (.A(a), .Y(y));
    INV u_inv2 (.A(b), .Y(y));
endmodule
