// buf_1 into XOR B, with A held by the side input s, and the inverter at the path's end.
module buf_xor2 (
    input  wire a,
    input  wire s,
    output wire y
);
    wire buffered, net;

    BUF u_buf (.A(a), .X(buffered));
    XOR2 u_cell (.A(s), .B(buffered), .X(net));
    INV u_end (.A(net), .Y(y));
endmodule
