// Testbench of the reference's behavioural model.
`timescale 1ns / 1ps

module vref_tb;

    reg  en = 1'b0;
    reg  vdd_level = 1'b1;
    reg  vss_level = 1'b0;
    wire vdd = vdd_level;
    wire vss = vss_level;
    wire vref_out;
    wire vref_tied;
    wire ibias_out;

    supply1 vdd_tied;
    supply0 vss_tied;

    // ibias is left open on dut, so that a drive from the model shows, and
    // tied to vdd on tied, as in the reference's benches.
    vref dut (.vdd(vdd), .vss(vss), .en(en), .vref(vref_out), .ibias(ibias_out));
    vref tied (.vdd(vdd_tied), .vss(vss_tied), .en(vdd_tied), .vref(vref_tied), .ibias(vdd_tied));

    // STARTUP_NS and OFF_NS are read from the model, never copied here.
    localparam real MARGIN = 1.0;  // ns either side of the start-up
    localparam real SOON = 0.001;  // one step of the precision

    integer errors = 0;

    task check;
        input value;
        input [8*48-1:0] label;
        begin
            if (vref_out !== value) begin
                errors = errors + 1;
                $display("vref_tb: %0s at %0.3f us: vref is %b, not %b", label, $realtime / 1000.0, vref_out, value);
            end
            if (ibias_out !== 1'bz) begin
                errors = errors + 1;
                $display("vref_tb: %0s at %0.3f us: ibias is driven to %b", label, $realtime / 1000.0, ibias_out);
            end
        end
    endtask

    initial begin
        // DISABLED
        #100 check(1'bx, "en low");
        en = 1'bz;
        #100 check(1'bx, "en at z");
        en = 1'bx;
        #100 check(1'bx, "en at x");
        en = 1'b0;
        #100;

        // START-UP
        en = 1'b1;
        #(dut.STARTUP_NS - MARGIN) check(1'bx, "just before the start-up");
        #(2 * MARGIN) check(1'b1, "just after the start-up");
        #1000 check(1'b1, "settled");

        // FALL
        en = 1'b0;
        #SOON check(1'bx, "at once after en falls");
        #(2 * dut.STARTUP_NS) check(1'bx, "long after en falls");

        // SHORT PULSE
        // The second rise lies within the first rise's wait, which must not
        // end it.
        en = 1'b1;
        #(dut.STARTUP_NS / 2.0 - MARGIN) check(1'bx, "at the end of a short pulse");
        #MARGIN en = 1'b0;
        #(dut.STARTUP_NS / 4.0) en = 1'b1;
        #(dut.STARTUP_NS / 4.0 + MARGIN) check(1'bx, "after the first rise's wait");
        #(dut.STARTUP_NS * 0.75 - 2 * MARGIN) check(1'bx, "just before the second rise's wait");
        #(2 * MARGIN) check(1'b1, "just after the second rise's wait");
        en = 1'b0;
        #(dut.STARTUP_NS / 2.0) en = 1'b1;
        #SOON en = 1'b0;
        #(2 * dut.STARTUP_NS) check(1'bx, "after a 1 ps pulse");

        // SUPPLIES
        en = 1'b1;
        #(dut.STARTUP_NS + MARGIN) check(1'b1, "enabled and settled");
        vdd_level = 1'b0;
        #SOON check(1'bx, "vdd low");
        vdd_level = 1'b1;
        #(2 * dut.STARTUP_NS) check(1'bx, "long after vdd returns with en high");

        // CLEARING AFTER A RETURN
        // Only a low period of OFF_NS with the supplies up clears the bias;
        // two shorter ones, however long together, do not.
        en = 1'b0;
        #(dut.OFF_NS - MARGIN) en = 1'b1;
        #(dut.STARTUP_NS + MARGIN) check(1'bx, "after a low just short of OFF_NS");
        en = 1'b0;
        #(dut.OFF_NS * 0.6) en = 1'b1;
        #(dut.OFF_NS * 0.1) en = 1'b0;
        #(dut.OFF_NS * 0.6) en = 1'b1;
        #(dut.STARTUP_NS + MARGIN) check(1'bx, "after two lows each short of OFF_NS");
        en = 1'b0;
        #(dut.OFF_NS + MARGIN) en = 1'b1;
        #(dut.STARTUP_NS - MARGIN) check(1'bx, "just before the start-up after a low of OFF_NS");
        #(2 * MARGIN) check(1'b1, "just after the start-up after a low of OFF_NS");

        vss_level = 1'b1;
        #SOON check(1'bx, "vss high");
        vss_level = 1'b0;
        #(2 * dut.STARTUP_NS) check(1'bx, "long after vss returns with en high");
        en = 1'b0;
        #(dut.OFF_NS + MARGIN) en = 1'b1;
        #(dut.STARTUP_NS + MARGIN) check(1'b1, "settled after vss returns and en is cleared");

        vdd_level = 1'bz;
        #SOON check(1'bx, "vdd floating");
        vdd_level = 1'b1;
        #(2 * dut.STARTUP_NS) check(1'bx, "long after vdd returns from floating with en high");
        en = 1'b0;
        #(dut.OFF_NS + MARGIN) en = 1'b1;
        #(dut.STARTUP_NS + MARGIN) check(1'b1, "settled after vdd returns from floating and en is cleared");

        // RETURN WITH EN LOW
        // The low counts from the return, not from the fall of en in the dip.
        vdd_level = 1'b0;
        #SOON en = 1'b0;
        #(2 * dut.OFF_NS) vdd_level = 1'b1;
        #(dut.OFF_NS - MARGIN) en = 1'b1;
        #(dut.STARTUP_NS + MARGIN) check(1'bx, "en up just short of OFF_NS after the return");
        vdd_level = 1'b0;
        #SOON en = 1'b0;
        #(2 * dut.OFF_NS) vdd_level = 1'b1;
        #(dut.OFF_NS + MARGIN) en = 1'b1;
        #(dut.STARTUP_NS + MARGIN) check(1'b1, "en up OFF_NS after the return");
        en = 1'b0;

        // RESULT
        if (vref_tied !== 1'b1) begin
            errors = errors + 1;
            $display("vref_tb: a reference tied on from time 0 never settles");
        end

        $display("vref_tb: %0d errors", errors);
        $finish;
    end

    // TIED ON FROM TIME 0
    // The tied reference starts with the simulation, so its checks run in a
    // block of their own.
    initial begin
        #(tied.STARTUP_NS - MARGIN);
        if (vref_tied !== 1'bx) begin
            errors = errors + 1;
            $display("vref_tb: tied on from time 0: vref is %b just before the start-up", vref_tied);
        end
        #(2 * MARGIN);
        if (vref_tied !== 1'b1) begin
            errors = errors + 1;
            $display("vref_tb: tied on from time 0: vref is %b just after the start-up", vref_tied);
        end
    end

endmodule
