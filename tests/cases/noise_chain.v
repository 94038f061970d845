// Three inverters of the made-up noise library in a chain.
module noise_chain (
    input  wire a,
    output wire y
);
    wire n1, n2;

    noise_inv u_inv1 (.A(a), .Y(n1));
    noise_inv u_inv2 (.A(n1), .Y(n2));
    noise_inv u_inv3 (.A(n2), .Y(y));
endmodule
