// buf_1 into NOR3 C, with A and B held by the side inputs s1 and s2, and the inverter at the path's end.
module buf_nor3 (
    input  wire a,
    input  wire s1,
    input  wire s2,
    output wire y
);
    wire buffered, net;

    BUF u_buf (.A(a), .X(buffered));
    NOR3 u_cell (.A(s1), .B(s2), .C(buffered), .Y(net));
    INV u_end (.A(net), .Y(y));
endmodule
