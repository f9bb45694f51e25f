// ----------------------------------------------------------------------------
// register.v : one flip-flop, which no helper cell can map
// ----------------------------------------------------------------------------
module register (
    input  wire clk,
    input  wire d,
    output reg  q
);

    always @(posedge clk)
        q <= ~d;

endmodule
