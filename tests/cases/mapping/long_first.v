// ----------------------------------------------------------------------------
// long_first.v : three-inverter path declared before a one-inverter path
// ----------------------------------------------------------------------------
module long_first (a, b, y_long, y_short);
    input  a;
    input  b;
    output y_long;
    output y_short;
    wire   n1;
    wire   n2;

    sky130_fd_sc_hd__inv_1 u1 (.A(a), .Y(n1));
    sky130_fd_sc_hd__inv_1 u2 (.A(n1), .Y(n2));
    sky130_fd_sc_hd__inv_1 u3 (.A(n2), .Y(y_long));
    sky130_fd_sc_hd__inv_1 u4 (.A(b), .Y(y_short));
endmodule
