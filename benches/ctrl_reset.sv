// Sequencer reset test

`timescale 1ns / 1ps

module ctrl_reset;

    // 40 MHz clock
    localparam real PERIOD = 25.0;
    localparam int SAMPLED_PERIODS = 60;

    // Leave every flop and rst_n unknown at the start
    // Nothing here sets the sequencer's flops. Only en and the clock are driven from time 0.
    logic clk;
    logic en;
    logic rst_n;
    logic bias_en;
    logic rst;
    logic ready;

    int start_unknown;
    int unknown_outputs;
    int samples;

    ctrl dut (
        .clk(clk),
        .en(en),
        .rst_n(rst_n),
        .bias_en(bias_en),
        .rst(rst),
        .ready(ready)
    );

    initial clk = 1'b0;
    always #(PERIOD / 2) clk = !clk;

    // Count the outputs that are x or z
    function automatic int unknown_count();
        return int'($isunknown(bias_en)) + int'($isunknown(rst)) + int'($isunknown(ready));
    endfunction

    initial begin
        en = 1'b1;

        // Confirm the start is unknown
        #1;
        start_unknown = unknown_count();
        $display("ctrl_reset: %0d of 3 outputs unknown before rst_n is driven", start_unknown);

        // Hold rst_n low for four periods
        #1.5;
        $display("ctrl_reset: rst_n low with en high");
        rst_n = 1'b0;
        repeat (4) @(posedge clk);
        #5;
        $display("ctrl_reset: rst_n released");
        rst_n = 1'b1;

        // Sample every output in each period from the third after release
        // The sampled periods run past the 36 that bias_en and the reset count take.
        repeat (3) @(posedge clk);
        $display("ctrl_reset: sampling %0d periods", SAMPLED_PERIODS);
        repeat (SAMPLED_PERIODS) begin
            @(negedge clk);
            unknown_outputs += unknown_count();
            samples += 3;
        end
        if (ready !== 1'b1) $display("ctrl_reset: ready is %b at the end of sampling", ready);

        $display("ctrl_reset unknown_outputs %0d samples %0d start_unknown %0d",
                 unknown_outputs, samples, start_unknown);
        $finish;
    end

endmodule
