// A reference model whose start-up ends at the first rise's time after a short pulse.
`timescale 1ns / 1ps

module vref (
    inout  vdd,
    inout  vss,
    input  en,
    output vref
);

    parameter STARTUP_NS = 9260;

    wire on = en === 1'b1 && vdd === 1'b1 && vss === 1'b0;
    reg ready = 1'b0;

    always @(posedge on) ready <= #(STARTUP_NS) 1'b1;
    always @(negedge on) ready <= 1'b0;

    assign vref = (on && ready) ? 1'b1 : 1'bx;

endmodule
