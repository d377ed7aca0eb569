`timescale 1ns/1ps

module wake_sequencer_tb;

    localparam int unsigned CLAMP_CYCLES = 40;
    localparam int unsigned READY_CYCLES = 150;
    localparam int unsigned SHORT_CLAMP = 3;
    localparam int unsigned SHORT_READY = 5;
    localparam int unsigned SYNC_EDGES = 2;
    localparam int unsigned CLAMP_EDGE = SYNC_EDGES + CLAMP_CYCLES;
    localparam int unsigned READY_EDGE = CLAMP_EDGE + READY_CYCLES;
    localparam int unsigned SHORT_CLAMP_EDGE = SYNC_EDGES + SHORT_CLAMP;
    localparam int unsigned SHORT_READY_EDGE = SHORT_CLAMP_EDGE + SHORT_READY;
    localparam realtime PERIOD = 100.0;

    logic clk = 1'b0;
    logic pd;
    logic bias_ok;
    logic clamp, ready;
    logic short_clamp, short_ready;

    int failures = 0;
    int x_outputs = 0;
    bit reset_seen = 0;
    realtime last_edge = -1.0;

    wake_sequencer dut (
        .clk(clk), .pd(pd), .bias_ok(bias_ok), .clamp(clamp), .ready(ready)
    );

    wake_sequencer #(.CLAMP_CYCLES(SHORT_CLAMP), .READY_CYCLES(SHORT_READY)) dut_short (
        .clk(clk), .pd(pd), .bias_ok(bias_ok), .clamp(short_clamp), .ready(short_ready)
    );

    always #(PERIOD / 2) clk = ~clk;

    always @(posedge clk) last_edge = $realtime;

    // outputs move only on a clock edge or on the asynchronous reset
    always @(clamp or ready or short_clamp or short_ready) begin
        if (reset_seen && $realtime != last_edge && !(pd === 1'b1 || bias_ok === 1'b0)) begin
            failures++;
            $display("%0t: output changed between clock edges (clamp=%b ready=%b)", $realtime, clamp, ready);
        end
    end

    // unknown outputs, sampled mid-cycle once the first reset has been applied
    always @(negedge clk) begin
        if (reset_seen)
            x_outputs += $isunknown(clamp) + $isunknown(ready) + $isunknown(short_clamp) + $isunknown(short_ready);
    end

    task automatic check(input logic want_clamp, input logic want_ready, input string step);
        if (clamp !== want_clamp || ready !== want_ready) begin
            failures++;
            $display("%0t: %s: clamp=%b ready=%b, expected %b %b", $realtime, step, clamp, ready, want_clamp, want_ready);
        end
    endtask

    task automatic check_short(input logic want_clamp, input logic want_ready, input string step);
        if (short_clamp !== want_clamp || short_ready !== want_ready) begin
            failures++;
            $display("%0t: %s (short counts): clamp=%b ready=%b, expected %b %b",
                     $realtime, step, short_clamp, short_ready, want_clamp, want_ready);
        end
    endtask

    // count edges from a reset release and check both instances after each one
    task automatic expect_wake(input int unsigned edges, input string step);
        for (int unsigned edge_number = 1; edge_number <= edges; edge_number++) begin
            @(posedge clk);
            #1;
            check(edge_number < CLAMP_EDGE, edge_number >= READY_EDGE, $sformatf("%s, edge %0d", step, edge_number));
            check_short(edge_number < SHORT_CLAMP_EDGE, edge_number >= SHORT_READY_EDGE,
                        $sformatf("%s, edge %0d", step, edge_number));
        end
    endtask

    // move to a point between edges, away from the clock transitions
    task automatic mid_cycle();
        @(posedge clk);
        #(PERIOD * 0.3);
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);

        // power-up with pd low and bias_ok low, outputs unknown
        #1;
        if (!$isunknown(clamp) || !$isunknown(ready))
            $display("note: outputs were already known before the first reset");
        #4;
        pd = 1'b0;
        bias_ok = 1'b0;
        #1;
        reset_seen = 1;
        check(1'b1, 1'b0, "power-up reset");
        repeat (3) @(posedge clk);
        #1;
        check(1'b1, 1'b0, "power-up reset held");
        check_short(1'b1, 1'b0, "power-up reset held");

        // normal wake
        mid_cycle();
        bias_ok = 1'b1;
        expect_wake(READY_EDGE + 20, "normal wake");

        // pd asserted before clamp falls
        mid_cycle();
        pd = 1'b1;
        #1;
        check(1'b1, 1'b0, "pd after wake");
        repeat (4) @(posedge clk);
        #1;
        check(1'b1, 1'b0, "pd held");
        mid_cycle();
        pd = 1'b0;
        expect_wake(20, "wake before pd");
        mid_cycle();
        pd = 1'b1;
        #1;
        check(1'b1, 1'b0, "pd during clamp count");
        repeat (3) @(posedge clk);

        // pd asserted between clamp release and ready
        mid_cycle();
        pd = 1'b0;
        expect_wake(CLAMP_EDGE + 50, "wake before second pd");
        mid_cycle();
        pd = 1'b1;
        #1;
        check(1'b1, 1'b0, "pd during ready count");
        repeat (3) @(posedge clk);
        mid_cycle();
        pd = 1'b0;
        expect_wake(READY_EDGE + 5, "wake after pd");

        // bias_ok drops while ready
        mid_cycle();
        bias_ok = 1'b0;
        #1;
        check(1'b1, 1'b0, "bias_ok low while ready");
        repeat (5) @(posedge clk);
        #1;
        check(1'b1, 1'b0, "bias_ok held low");
        mid_cycle();
        bias_ok = 1'b1;
        expect_wake(CLAMP_EDGE + 30, "wake after bias_ok return");

        // bias_ok drops during the ready count
        mid_cycle();
        bias_ok = 1'b0;
        #1;
        check(1'b1, 1'b0, "bias_ok low during ready count");
        repeat (2) @(posedge clk);
        mid_cycle();
        bias_ok = 1'b1;
        expect_wake(READY_EDGE + 5, "wake after bias_ok drop");

        // bias_ok glitch of 30 ns between edges
        mid_cycle();
        bias_ok = 1'b0;
        #1;
        check(1'b1, 1'b0, "bias_ok glitch between edges");
        #29;
        bias_ok = 1'b1;
        expect_wake(READY_EDGE + 5, "wake after glitch between edges");

        // bias_ok glitch of 30 ns across a clock edge
        @(posedge clk);
        #(PERIOD - 15.0);
        bias_ok = 1'b0;
        #1;
        check(1'b1, 1'b0, "bias_ok glitch across an edge");
        #29;
        bias_ok = 1'b1;
        expect_wake(READY_EDGE + 5, "wake after glitch across an edge");

        // pd and bias_ok changing together
        mid_cycle();
        pd = 1'b1;
        bias_ok = 1'b0;
        repeat (3) @(posedge clk);
        mid_cycle();
        pd = 1'b0;
        bias_ok = 1'b1;
        expect_wake(READY_EDGE + 5, "wake with pd and bias_ok together");

        $display("failures = %0d", failures);
        $display("x_outputs = %0d", x_outputs);
        $finish;
    end

    initial begin
        #5ms;
        $fatal(1, "testbench did not finish");
    end

endmodule
