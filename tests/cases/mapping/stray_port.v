// ----------------------------------------------------------------------------
// stray_port.v : mapped inverter wired to a pin the cell lacks
// ----------------------------------------------------------------------------
module stray_port (a, y);
    input  a;
    output y;
    wire   n;

    sky130_fd_sc_hd__inv_1 u0 (.A(a), .Y(n), .Q(y));
endmodule
