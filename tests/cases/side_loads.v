// A path with one load cell, whose held input, output and the inverter past it sit on nets off the path.
module side_loads (
    input  wire a,
    input  wire b,
    output wire y
);
    wire buffered, held, loaded, beyond;

    BUF u_buf (.A(a), .X(buffered));
    INV u_side (.A(b), .Y(held));
    NAND2 u_load (.A(buffered), .B(held), .Y(loaded));
    INV u_beyond (.A(loaded), .Y(beyond));
    INV u_end (.A(buffered), .Y(y));
endmodule
