// A reference model that keeps driving 1 after en falls.
`timescale 1ns / 1ps

module vref (
    inout  vdd,
    inout  vss,
    input  en,
    output vref
);

    parameter STARTUP_NS = 9260;

    wire on = en === 1'b1 && vdd === 1'b1 && vss === 1'b0;
    wire supplied = vdd === 1'b1 && vss === 1'b0;

    integer rises = 0;
    integer arrived = -1;

    always @(posedge on) begin
        rises = rises + 1;
        arrived <= #(STARTUP_NS) rises;
    end

    assign vref = (supplied && arrived == rises) ? 1'b1 : 1'bx;

endmodule
