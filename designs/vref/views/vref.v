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

    // Time that en must stay low, with the supplies up, to clear the bias
    // after the supplies return (row supply_return)
    parameter OFF_NS = 100;

    // ENABLE
    wire supplied = vdd === 1'b1 && vss === 1'b0;
    wire on = en === 1'b1 && supplied;

    // SUPPLY RETURN
    // With en high through a dip, nbias keeps its charge and holds the
    // start-up switch off, so the bias can come back later than STARTUP_NS.
    // After any return of the supplies past time 0, vref stays x until en
    // has been low for OFF_NS with the supplies up; the next rise of en then
    // waits STARTUP_NS.
    reg stale = 1'b0;
    wire idle = en === 1'b0 && supplied;
    integer lows = 0;
    integer cleared = -1;

    always @(posedge supplied) begin
        if ($realtime > 0) begin
            stale = 1'b1;
        end
    end

    // Each low period sends its own number ahead by OFF_NS, as the rises do
    // below, so that only a period that lasts OFF_NS clears the bias.
    always @(posedge idle) begin
        lows = lows + 1;
        cleared <= #(OFF_NS) lows;
    end

    always @(cleared) begin
        if (idle && cleared == lows) begin
            stale = 1'b0;
        end
    end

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

    assign vref = (on && !stale && arrived == rises) ? 1'b1 : 1'bx;

endmodule
