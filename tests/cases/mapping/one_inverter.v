// ----------------------------------------------------------------------------
// one_inverter.v : one inv_1 from input to output
// ----------------------------------------------------------------------------
module one_inverter (a, y);
    input a;
    output y;

    sky130_fd_sc_hd__inv_1 stage (.A(a), .Y(y));
endmodule
