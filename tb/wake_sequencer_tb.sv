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
    localparam realtime WAKE_LIMIT = 30000.0;

    // analog timing from the sign-off run
    // flag up after PD release, ref bench at ff_hot (ref.t_bias_ok_us = 0.046)
    localparam realtime STARTUP_FAST = 46.1;
    // reference current settled, ref bench at ss_cold (ref.t_start_us = 0.333)
    localparam realtime STARTUP_SLOW = 333.2;
    // powerup bench at ss_cold, VDDD first: t_wake_vddd_first_us - t_release_vddd_first_us
    localparam realtime SETTLING_FAST = 1104.4;
    // tune bench at ss_cold, VTUNE = 0.2 V: t_wake_low_us = 16.886 from PD, clamp released 4.254 us after PD
    localparam realtime SETTLING_SLOW = 12632.0;

    // supply sense, ref bench at tt (ref.ok_vdda_v, ref.ok_fall_vdda_v)
    localparam real TRIP_RISE = 1.016;
    localparam real TRIP_FALL = 0.905;
    localparam real VDDA_NOMINAL = 1.2;
    // between the trips at every corner (0.912 V to 1.014 V), and below the lowest lower trip (0.899 V)
    localparam real VDDA_SAG = 0.95;
    localparam real VDDA_DIP = 0.85;
    localparam realtime RAMP_TIME = 100000.0;

    logic clk = 1'b0;
    logic pd;
    logic vddd_on;
    logic bias_ok, settled;
    logic pd_in, bias_in;
    logic clamp, ready;
    logic short_clamp, short_ready;

    int failures = 0;
    int x_outputs = 0;
    bit reset_seen = 0;
    realtime last_edge = -1.0;
    realtime ready_rose_at = -1.0;
    realtime settled_at = -1.0;
    int unsigned shut_edges = 0;
    int unsigned bias_edges = 0;

    // sequencer inputs are unknown while VDDD is absent
    assign pd_in = vddd_on === 1'b1 ? pd : 1'bx;
    assign bias_in = vddd_on === 1'b1 ? bias_ok : 1'bx;

    wake_sequencer dut (
        .clk(clk), .pd(pd_in), .bias_ok(bias_in), .clamp(clamp), .ready(ready)
    );

    wake_sequencer #(.CLAMP_CYCLES(SHORT_CLAMP), .READY_CYCLES(SHORT_READY)) dut_short (
        .clk(clk), .pd(pd_in), .bias_ok(bias_in), .clamp(short_clamp), .ready(short_ready)
    );

    wake_analog_model analog (
        .pd(pd), .vddd_on(vddd_on), .clamp(clamp), .bias_ok(bias_ok), .settled(settled)
    );

    always #(PERIOD / 2) clk = ~clk;

    always @(posedge clk) last_edge = $realtime;
    always @(posedge ready) ready_rose_at = $realtime;
    always @(posedge settled) settled_at = $realtime;

    function automatic void fail(input string message);
        failures++;
        $display("%0t: %s", $realtime, message);
    endfunction

    // outputs move only on a clock edge or on the asynchronous reset
    always @(clamp or ready or short_clamp or short_ready) begin
        if (reset_seen && vddd_on === 1'b1 && $realtime != last_edge && !(pd_in === 1'b1 || bias_in === 1'b0))
            fail($sformatf("output changed between clock edges (clamp=%b ready=%b)", clamp, ready));
    end

    // unknown outputs, sampled mid-cycle once the first reset has been applied
    always @(negedge clk) begin
        if (reset_seen && vddd_on === 1'b1)
            x_outputs += $isunknown(clamp) + $isunknown(ready) + $isunknown(short_clamp) + $isunknown(short_ready);
    end

    // READY against the modelled envelope
    // the check waits 1 ps so that READY, which falls in the same step as the envelope is lost, is seen low
    always @(ready or settled) begin
        #0.001;
        if (vddd_on === 1'b1 && ready === 1'b1 && !settled)
            fail("READY high while the envelope has not settled");
    end

    // clamp held while the reference is off, allowing the synchroniser's edges
    always @(posedge clk) begin
        #1;
        if (vddd_on === 1'b1 && (pd === 1'b1 || bias_ok === 1'b0))
            shut_edges++;
        else
            shut_edges = 0;
        if (shut_edges >= SYNC_EDGES && clamp !== 1'b1)
            fail($sformatf("clamp=%b after %0d edges with pd=%b bias_ok=%b", clamp, shut_edges, pd, bias_ok));
    end

    // clamp released only after the counted cycles of bias_ok
    always @(posedge clk) begin
        if (vddd_on === 1'b1 && pd === 1'b0 && bias_ok === 1'b1)
            bias_edges++;
        else
            bias_edges = 0;
    end

    always @(negedge clamp) begin
        if (reset_seen && vddd_on === 1'b1 && bias_edges < CLAMP_EDGE)
            fail($sformatf("clamp released after %0d edges of bias_ok, %0d needed", bias_edges, CLAMP_EDGE));
    end

    task automatic check(input logic want_clamp, input logic want_ready, input string step);
        if (clamp !== want_clamp || ready !== want_ready)
            fail($sformatf("%s: clamp=%b ready=%b, expected %b %b", step, clamp, ready, want_clamp, want_ready));
    endtask

    task automatic check_short(input logic want_clamp, input logic want_ready, input string step);
        if (short_clamp !== want_clamp || short_ready !== want_ready)
            fail($sformatf("%s (short counts): clamp=%b ready=%b, expected %b %b",
                           step, short_clamp, short_ready, want_clamp, want_ready));
    endtask

    task automatic analog_timing(input realtime startup, input realtime settling);
        analog.startup = startup;
        analog.settling = settling;
    endtask

    // count edges from the rise of bias_ok and check both instances after each one
    task automatic expect_wake(input int unsigned edges, input string step);
        if (bias_ok !== 1'b1)
            @(posedge bias_ok);
        for (int unsigned edge_number = 1; edge_number <= edges; edge_number++) begin
            @(posedge clk);
            #1;
            check(edge_number < CLAMP_EDGE, edge_number >= READY_EDGE, $sformatf("%s, edge %0d", step, edge_number));
            check_short(edge_number < SHORT_CLAMP_EDGE, edge_number >= SHORT_READY_EDGE,
                        $sformatf("%s, edge %0d", step, edge_number));
        end
    endtask

    // a whole wake, timed from the moment the last condition for it was met
    task automatic full_wake(input realtime began, input string step);
        expect_wake(READY_EDGE + 5, step);
        while (ready !== 1'b1 && $realtime - began < WAKE_LIMIT)
            @(posedge clk);
        if (ready !== 1'b1 || ready_rose_at < began || ready_rose_at - began > WAKE_LIMIT)
            fail($sformatf("%s: READY not within %.1f us", step, WAKE_LIMIT / 1000.0));
        else if (settled_at < began || settled_at - began > WAKE_LIMIT)
            fail($sformatf("%s: envelope not settled within %.1f us", step, WAKE_LIMIT / 1000.0));
        else
            $display("%s: envelope settled at %.2f us, READY at %.2f us",
                     step, (settled_at - began) / 1000.0, (ready_rose_at - began) / 1000.0);
    endtask

    // move to a point between edges, away from the clock transitions
    task automatic mid_cycle();
        @(posedge clk);
        #(PERIOD * 0.3);
    endtask

    task automatic hold_state(input int unsigned edges, input logic want_clamp, input logic want_ready,
                              input string step);
        repeat (edges) begin
            @(posedge clk);
            #1;
            check(want_clamp, want_ready, step);
        end
    endtask

    // power down for a few edges, then count part of a fresh wake
    task automatic start_wake(input int unsigned edges, input string step);
        mid_cycle();
        pd = 1'b1;
        repeat (3) @(posedge clk);
        mid_cycle();
        pd = 1'b0;
        expect_wake(edges, step);
    endtask

    // pd pulse at a given offset after an edge, then the whole wake from its fall
    task automatic pd_pulse(input realtime offset, input realtime width, input string step);
        @(posedge clk);
        #(offset);
        pd = 1'b1;
        #1;
        check(1'b1, 1'b0, $sformatf("%s, pd high", step));
        #(width - 1.0);
        pd = 1'b0;
        full_wake($realtime, step);
    endtask

    // VDDA below the lower trip for a while, then the whole wake from its return
    task automatic supply_dip(input realtime offset, input realtime width, input string step);
        @(posedge clk);
        #(offset);
        analog.set_vdda(VDDA_DIP);
        #1;
        check(1'b1, 1'b0, $sformatf("%s, supply low", step));
        #(width - 1.0);
        analog.set_vdda(VDDA_NOMINAL);
        full_wake($realtime, step);
    endtask

    initial begin
        realtime began;

        $timeformat(-9, 1, " ns", 0);
        analog.trip_rise = TRIP_RISE;
        analog.trip_fall = TRIP_FALL;
        analog_timing(STARTUP_SLOW, SETTLING_SLOW);

        // outputs unknown before the first reset
        #1;
        if (!$isunknown(clamp) || !$isunknown(ready))
            $display("note: outputs were already known before the first reset");

        // power-up with VDDD present and PD low, VDDA ramped from zero
        #4;
        vddd_on = 1'b1;
        pd = 1'b0;
        #1;
        reset_seen = 1;
        check(1'b1, 1'b0, "power-up reset");
        check_short(1'b1, 1'b0, "power-up reset");
        fork
            analog.ramp_vdda(VDDA_NOMINAL, RAMP_TIME);
        join_none
        @(posedge analog.supply_good);
        full_wake($realtime, "power-up, VDDD first");

        // normal wakes with every pairing of the fast and slow analog timing
        analog_timing(STARTUP_FAST, SETTLING_FAST);
        pd_pulse(PERIOD * 0.3, 5000.0, "wake, fast start-up, fast settling");
        analog_timing(STARTUP_SLOW, SETTLING_SLOW);
        pd_pulse(PERIOD * 0.3, 5000.0, "wake, slow start-up, slow settling");
        analog_timing(STARTUP_FAST, SETTLING_SLOW);
        pd_pulse(PERIOD * 0.3, 5000.0, "wake, fast start-up, slow settling");
        analog_timing(STARTUP_SLOW, SETTLING_FAST);
        pd_pulse(PERIOD * 0.3, 5000.0, "wake, slow start-up, fast settling");

        // pd held high
        mid_cycle();
        pd = 1'b1;
        #1;
        check(1'b1, 1'b0, "pd after ready");
        hold_state(20, 1'b1, 1'b0, "pd held");
        mid_cycle();
        pd = 1'b0;
        full_wake($realtime, "wake after pd held");

        // pd pulses of every length during the clamp count
        analog_timing(STARTUP_SLOW, SETTLING_SLOW);
        start_wake(20, "clamp count before a long pulse");
        pd_pulse(PERIOD * 0.3, 10000.0, "long pd pulse during the clamp count");
        start_wake(20, "clamp count before a short pulse");
        pd_pulse(PERIOD * 0.3, 300.0, "short pd pulse during the clamp count");
        analog_timing(STARTUP_FAST, SETTLING_FAST);
        start_wake(20, "clamp count before a pulse between edges");
        pd_pulse(PERIOD * 0.1, 40.0, "pd pulse between edges during the clamp count");
        start_wake(20, "clamp count before a pulse across an edge");
        pd_pulse(PERIOD * 0.8, 40.0, "pd pulse across an edge during the clamp count");

        // and during the READY count
        start_wake(CLAMP_EDGE + 50, "ready count before a pulse between edges");
        pd_pulse(PERIOD * 0.1, 40.0, "pd pulse between edges during the ready count");
        start_wake(CLAMP_EDGE + 50, "ready count before a pulse across an edge");
        pd_pulse(PERIOD * 0.8, 40.0, "pd pulse across an edge during the ready count");
        analog_timing(STARTUP_SLOW, SETTLING_SLOW);
        start_wake(CLAMP_EDGE + 50, "ready count before a short pulse");
        pd_pulse(PERIOD * 0.3, 300.0, "short pd pulse during the ready count");
        start_wake(CLAMP_EDGE + 50, "ready count before a long pulse");
        pd_pulse(PERIOD * 0.3, 10000.0, "long pd pulse during the ready count");

        // and after READY
        pd_pulse(PERIOD * 0.3, 10000.0, "long pd pulse after ready");
        pd_pulse(PERIOD * 0.3, 300.0, "short pd pulse after ready");
        analog_timing(STARTUP_FAST, SETTLING_FAST);
        pd_pulse(PERIOD * 0.1, 40.0, "pd pulse between edges after ready");
        pd_pulse(PERIOD * 0.8, 40.0, "pd pulse across an edge after ready");

        // a slow settling cut short by pd, then a fast one
        analog_timing(STARTUP_SLOW, SETTLING_SLOW);
        start_wake(CLAMP_EDGE + 20, "slow settling before a pulse");
        analog_timing(STARTUP_FAST, SETTLING_FAST);
        pd_pulse(PERIOD * 0.3, 300.0, "fast settling after a slow one was cut");

        // VDDA sags between the trips, bias_ok and READY stay
        mid_cycle();
        analog.set_vdda(VDDA_SAG);
        hold_state(50, 1'b0, 1'b1, "vdda between the trips");
        analog.set_vdda(VDDA_NOMINAL);
        hold_state(5, 1'b0, 1'b1, "vdda back");

        // VDDA dips below the lower trip
        analog_timing(STARTUP_SLOW, SETTLING_SLOW);
        supply_dip(PERIOD * 0.3, 1000.0, "supply dip after ready");
        start_wake(20, "clamp count before a supply dip");
        supply_dip(PERIOD * 0.3, 1000.0, "supply dip during the clamp count");
        start_wake(CLAMP_EDGE + 50, "ready count before a supply dip");
        supply_dip(PERIOD * 0.3, 1000.0, "supply dip during the ready count");
        analog_timing(STARTUP_FAST, SETTLING_FAST);
        supply_dip(PERIOD * 0.1, 30.0, "supply dip between edges");
        supply_dip(PERIOD * 0.85, 30.0, "supply dip across an edge");

        // pd and the supply together
        mid_cycle();
        pd = 1'b1;
        analog.set_vdda(VDDA_DIP);
        hold_state(3, 1'b1, 1'b0, "pd and supply low");
        mid_cycle();
        pd = 1'b0;
        analog.set_vdda(VDDA_NOMINAL);
        full_wake($realtime, "pd and supply back together");

        // power-up with VDDA present first, then VDDD with PD low
        mid_cycle();
        vddd_on = 1'b0;
        analog.set_vdda(0.0);
        analog_timing(STARTUP_SLOW, SETTLING_SLOW);
        analog.ramp_vdda(VDDA_NOMINAL, RAMP_TIME);
        mid_cycle();
        vddd_on = 1'b1;
        began = $realtime;
        #1;
        check(1'b1, 1'b0, "VDDD on");
        check_short(1'b1, 1'b0, "VDDD on");
        full_wake(began, "power-up, VDDA first");

        // and the VDDD-first ramp again, with the fast timing
        mid_cycle();
        pd = 1'b1;
        analog.set_vdda(0.0);
        analog_timing(STARTUP_FAST, SETTLING_FAST);
        mid_cycle();
        pd = 1'b0;
        fork
            analog.ramp_vdda(VDDA_NOMINAL, RAMP_TIME);
        join_none
        @(posedge analog.supply_good);
        full_wake($realtime, "power-up, VDDD first, fast timing");

        $display("failures = %0d", failures);
        $display("x_outputs = %0d", x_outputs);
        $finish;
    end

    initial begin
        #2ms;
        $fatal(1, "testbench did not finish");
    end

endmodule
