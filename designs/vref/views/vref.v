// Behavioural model of the voltage reference and its start-up after enable.
`timescale 1ns / 1ps

module vref (
    inout  vdd,
    inout  vss,
    input  en,
    output vref,
    // The converter's bias current, which an NMOS on the bias sinks while the
    // reference is enabled. It carries no logic value, so the model leaves it
    // undriven.
    inout  ibias
);

    // Worst start-up after extraction, 11.3796 us at ss with high resistors and capacitors and -40 C
    // (startup_passives), in the tables of designs/vref/measured from commit c95e458
    parameter STARTUP_NS = 11380;

    // ENABLE
    // The wait also restarts when the supplies return, since the bias then
    // starts again from its zero-current state.
    wire on = en === 1'b1 && vdd === 1'b1 && vss === 1'b0;

    // START-UP
    // Each rise sends its own number ahead by STARTUP_NS. Only the number of
    // the latest rise matches on arrival, so a short pulse or a second rise
    // never ends the wait early.
    integer rises = 0;
    integer arrived = -1;

    always @(posedge on) begin
        rises = rises + 1;
        arrived <= #(STARTUP_NS) rises;
    end

    assign vref = (on && arrived == rises) ? 1'b1 : 1'bx;

endmodule
