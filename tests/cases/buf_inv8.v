// buf_1 into an 8x inverter, and the inverter at the path's end.
module buf_inv8 (
    input  wire a,
    output wire y
);
    wire buffered, net;

    BUF u_buf (.A(a), .X(buffered));
    INV8 u_cell (.A(buffered), .Y(net));
    INV u_end (.A(net), .Y(y));
endmodule
