// Sequencer self-checking bench

`timescale 1ns / 1ps

module ctrl_check;

    // 40 MHz clock, 32 reset periods as the plan gives them
    localparam real PERIOD = 25.0;
    localparam int RESET_PERIODS = 32;

    logic clk;
    logic clock_running;
    logic en;
    logic rst_n;
    logic bias_en;
    logic rst;
    logic ready;

    int failures;
    int checks;
    logic checking;
    string step;

    ctrl dut (
        .clk(clk),
        .en(en),
        .rst_n(rst_n),
        .bias_en(bias_en),
        .rst(rst),
        .ready(ready)
    );

    // Clock that can stop at either level
    // The half-period ticks go on while the clock is stopped, so every edge stays on the grid.
    initial clk = 1'b0;
    always begin
        #(PERIOD / 2);
        if (clock_running) clk = !clk;
    end

    // Reference of the plan's sequence
    // Each count holds the rising edges seen while its stage was enabled before the edge, so a
    // stage is high from its second edge (two flops) or its 32nd (the reset count).
    int system_edges;
    int enable_edges;
    int ready_edges;
    bit system_before;
    bit bias_before;

    always @(posedge clk) begin
        system_before = system_edges >= 2;
        bias_before = enable_edges >= 2;
        if (!rst_n) begin
            system_edges = 0;
            enable_edges = 0;
            ready_edges = 0;
        end else begin
            if (system_edges < 2) system_edges++;
            if (!en || !system_before) begin
                enable_edges = 0;
                ready_edges = 0;
            end else begin
                if (enable_edges < 2) enable_edges++;
                if (bias_before && ready_edges < RESET_PERIODS) ready_edges++;
            end
        end
    end

    // Clear the reference at once
    always @(negedge rst_n) begin
        system_edges = 0;
        enable_edges = 0;
        ready_edges = 0;
    end
    always @(negedge en) begin
        enable_edges = 0;
        ready_edges = 0;
    end

    // Compare every output with the reference
    task automatic compare();
        logic expect_bias;
        logic expect_ready;
        expect_bias = enable_edges >= 2;
        expect_ready = ready_edges >= RESET_PERIODS;
        checks += 3;
        if (bias_en !== expect_bias) mismatch("bias_en", bias_en, expect_bias);
        if (ready !== expect_ready) mismatch("ready", ready, expect_ready);
        if (rst !== !expect_ready) mismatch("rst", rst, !expect_ready);
    endtask

    task automatic mismatch(string name, logic value, logic expected);
        failures++;
        if (failures <= 20)
            $display("ctrl_check: mismatch at %0.1f ns in %s, %s is %b, expected %b",
                     $realtime, step, name, value, expected);
        if (failures == 20) $display("ctrl_check: further mismatches are counted only");
    endtask

    // Sample on a grid between input changes
    // Inputs change on multiples of 2.5 ns, samples fall 0.5 ns after each.
    initial begin
        #0.5;
        forever begin
            if (checking) compare();
            #2.5;
        end
    end

    // Count the periods from bias_en to ready
    // bias_en and ready rise after the clock's own processes, so the count at ready's rise holds
    // the rising edges since bias_en rose, ready's own edge included.
    int edges_since_bias;
    int ready_rises;

    always @(posedge clk) edges_since_bias++;
    always @(posedge bias_en) edges_since_bias = 0;
    always @(posedge ready) begin
        ready_rises++;
        checks++;
        if (bias_en !== 1'b1 || edges_since_bias != RESET_PERIODS) begin
            failures++;
            $display("ctrl_check: ready rose at %0.1f ns after %0d periods of bias_en %b, expected %0d",
                     $realtime, edges_since_bias, bias_en, RESET_PERIODS);
        end
    end

    // Wait for rising edges, then move 5 ns into the high phase
    task automatic periods(int count);
        repeat (count) @(posedge clk);
        #5;
    endtask

    // Stop the clock at its present level
    task automatic stop_clock();
        clock_running = 1'b0;
    endtask

    task automatic start_clock();
        clock_running = 1'b1;
    endtask

    task automatic begin_step(string name);
        step = name;
        $display("ctrl_check: %s", name);
    endtask

    initial begin
        checking = 1'b0;
        clock_running = 1'b0;
        en = 1'b1;
        rst_n = 1'b1;
        step = "start";

        // Assert rst_n with the clock stopped
        #2.5;
        begin_step("rst_n low with the clock stopped and en high");
        rst_n = 1'b0;
        checking = 1'b1;
        #50;

        begin_step("clock running with rst_n low");
        start_clock();
        periods(4);

        begin_step("rst_n released with en high, full count");
        rst_n = 1'b1;
        periods(45);

        begin_step("en low with the clock running");
        en = 1'b0;
        periods(5);

        begin_step("en high again restarts the full count");
        en = 1'b1;
        periods(45);

        begin_step("en low mid-count");
        en = 1'b0;
        periods(3);
        en = 1'b1;
        periods(20);
        en = 1'b0;
        periods(3);

        begin_step("en high after the mid-count drop");
        en = 1'b1;
        periods(45);

        begin_step("en low for 2.5 ns between edges");
        en = 1'b0;
        #2.5;
        en = 1'b1;
        periods(45);

        begin_step("en low with the clock stopped low");
        @(negedge clk);
        #5;
        stop_clock();
        #20;
        en = 1'b0;
        #50;

        begin_step("en high with the clock stopped");
        en = 1'b1;
        #100;

        begin_step("clock restarted with en high");
        start_clock();
        periods(20);

        begin_step("en low mid-count with the clock stopped high");
        stop_clock();
        #20;
        en = 1'b0;
        #50;
        start_clock();
        periods(3);

        begin_step("en high after the stopped drop");
        en = 1'b1;
        periods(45);

        begin_step("rst_n low mid-count");
        en = 1'b0;
        periods(2);
        en = 1'b1;
        periods(15);
        rst_n = 1'b0;
        periods(3);

        begin_step("rst_n released mid-count restarts the full count");
        rst_n = 1'b1;
        periods(45);

        begin_step("rst_n low with the clock stopped");
        stop_clock();
        #20;
        rst_n = 1'b0;
        #50;
        start_clock();
        periods(2);
        rst_n = 1'b1;
        periods(45);

        begin_step("rst_n released with en low, then en");
        rst_n = 1'b0;
        en = 1'b0;
        periods(2);
        rst_n = 1'b1;
        periods(5);
        en = 1'b1;
        periods(45);

        begin_step("rst_n low for 2.5 ns between edges");
        rst_n = 1'b0;
        #2.5;
        rst_n = 1'b1;
        periods(45);

        // Expect ready to have risen once in each full count
        checks++;
        if (ready_rises != 9) begin
            failures++;
            $display("ctrl_check: ready rose %0d times, expected 9", ready_rises);
        end

        $display("ctrl_check failures %0d checks %0d", failures, checks);
        $finish;
    end

endmodule
