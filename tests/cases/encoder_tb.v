// Testbench of the encoder netlist on the kit's functional cell models.
`timescale 1ns / 1ps

module encoder_tb;

    localparam HALF = 10;  // half period of clk, ns

    supply1 vdd;
    supply0 vss;
    reg clk = 1'b0;
    reg en = 1'b0;
    reg [7:1] q = 7'd0;
    wire gclk, en_sync, d_0, d_1, d_2;
    integer pattern;
    integer waited;

    encoder dut (
        .vdd(vdd), .vss(vss), .clk(clk), .en(en),
        .q_1(q[1]), .q_2(q[2]), .q_3(q[3]), .q_4(q[4]), .q_5(q[5]), .q_6(q[6]), .q_7(q[7]),
        .gclk(gclk), .en_sync(en_sync), .d_0(d_0), .d_1(d_1), .d_2(d_2)
    );

    // ENABLE TIMING
    integer rises = 0;
    integer disabled_edges = 0;
    reg watching = 1'b0;

    always @(posedge en) rises = 0;
    always @(posedge clk) if (en) rises = rises + 1;
    always @(posedge en_sync) $display("en_sync edge %0d", rises);
    always @(gclk) if (watching && en_sync !== 1'b1) disabled_edges = disabled_edges + 1;

    // One period from a quarter after a falling edge of clk. The code is
    // read a quarter period after the falling edge that registers it.
    task cycle(input [7:1] value);
        begin
            q = value;
            #(HALF / 2) clk = 1'b1;
            #HALF clk = 1'b0;
            #(HALF / 2);
        end
    endtask

    task held(input [7:1] value);
        begin
            cycle(value);
            $display("held pattern %0d code %0d", value, {d_2, d_1, d_0});
        end
    endtask

    initial begin
        #(HALF / 2) watching = 1'b1;

        // DISABLED
        held(7'b1111111);
        held(7'b0000001);
        held(7'b1010101);
        held(7'b0111111);

        // ENABLE
        en = 1'b1;
        waited = 0;
        while (en_sync !== 1'b1 && waited < 8) begin
            cycle(7'd0);
            waited = waited + 1;
        end

        // EVERY PATTERN
        for (pattern = 0; pattern < 128; pattern = pattern + 1) begin
            cycle(pattern[6:0]);
            $display("pattern %0d code %0d", pattern, {d_2, d_1, d_0});
        end

        // DISABLE
        // en falls while clk is low, and the register must clear before the
        // next rising edge.
        en = 1'b0;
        #(HALF / 2);
        $display("cleared code %0d", {d_2, d_1, d_0});
        held(7'b1111111);
        held(7'b0001111);
        held(7'b1111111);

        $display("gclk edges while disabled %0d", disabled_edges);
        $finish;
    end

endmodule
