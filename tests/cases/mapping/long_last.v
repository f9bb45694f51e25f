// ----------------------------------------------------------------------------
// long_last.v : one-inverter path declared before a three-inverter path
// ----------------------------------------------------------------------------
module long_last (a, b, y_short, y_long);
    input  a;
    input  b;
    output y_short;
    output y_long;
    wire   n1;
    wire   n2;

    sky130_fd_sc_hd__inv_1 u1 (.A(a), .Y(y_short));
    sky130_fd_sc_hd__inv_1 u2 (.A(b), .Y(n1));
    sky130_fd_sc_hd__inv_1 u3 (.A(n1), .Y(n2));
    sky130_fd_sc_hd__inv_1 u4 (.A(n2), .Y(y_long));
endmodule
