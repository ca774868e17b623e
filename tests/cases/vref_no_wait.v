// A reference model that drives 1 as soon as it is enabled, with no start-up.
`timescale 1ns / 1ps

module vref (
    inout  vdd,
    inout  vss,
    input  en,
    output vref
);

    parameter STARTUP_NS = 9260;

    assign vref = (en === 1'b1 && vdd === 1'b1 && vss === 1'b0) ? 1'b1 : 1'bx;

endmodule
