// An XOR whose B input is left unconnected.
module noise_open (
    input  wire a,
    output wire y
);
    XOR2 u_xor (.A(a), .X(y));
endmodule
