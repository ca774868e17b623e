// A reference model with a missing semicolon.
`timescale 1ns / 1ps

module vref (
    inout  vdd,
    inout  vss,
    input  en,
    output vref
);

    parameter STARTUP_NS = 9260

    assign vref = 1'bx;

endmodule
