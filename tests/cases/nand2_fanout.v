// nand2 driving eight 8x inverter inputs and the inverter at the path's end. The 8x outputs drive nothing here,
// and a run may load them.
module nand2_fanout (
    input  wire a,
    input  wire b,
    output wire y
);
    wire buffered, loaded;
    wire open1, open2, open3, open4, open5, open6, open7, open8;

    BUF u_buf (.A(a), .X(buffered));
    NAND2 u_nand (.A(buffered), .B(b), .Y(loaded));

    INV8 u_load1 (.A(loaded), .Y(open1));
    INV8 u_load2 (.A(loaded), .Y(open2));
    INV8 u_load3 (.A(loaded), .Y(open3));
    INV8 u_load4 (.A(loaded), .Y(open4));
    INV8 u_load5 (.A(loaded), .Y(open5));
    INV8 u_load6 (.A(loaded), .Y(open6));
    INV8 u_load7 (.A(loaded), .Y(open7));
    INV8 u_load8 (.A(loaded), .Y(open8));

    INV u_end (.A(loaded), .Y(y));
endmodule
