`timescale 1ns/1ps

module wake_analog_model (
    input  logic pd,
    input  logic vddd_on,
    input  logic clamp,
    output logic bias_ok,
    output logic settled
);

    typedef enum logic [1:0] {HELD, GROWING, SETTLED} envelope_state;

    localparam realtime RAMP_STEP = 10.0;

    realtime startup;
    realtime settling;
    real trip_rise;
    real trip_fall;

    real vdda = 0.0;
    logic supply_good = 1'b0;
    logic reference_on;
    logic hold;
    envelope_state envelope = HELD;

    int unsigned start_number = 0;
    int unsigned start_due = 0;
    int unsigned release_number = 0;
    int unsigned release_due = 0;

    // supply sense with hysteresis
    task automatic set_vdda(input real volts);
        vdda = volts;
        if (vdda >= trip_rise)
            supply_good = 1'b1;
        else if (vdda < trip_fall)
            supply_good = 1'b0;
    endtask

    task automatic ramp_vdda(input real volts, input realtime duration);
        real first;
        int steps;
        first = vdda;
        steps = int'(duration / RAMP_STEP);
        for (int step = 1; step <= steps; step++) begin
            #(RAMP_STEP);
            set_vdda(first + (volts - first) * step / steps);
        end
    endtask

    // bias reference
    // vddd absent forces the level shifters into power-down, so the reference is off as with PD high
    initial bias_ok = 1'b0;

    assign reference_on = pd === 1'b0 && vddd_on === 1'b1 && supply_good;

    always @(reference_on) begin
        start_number++;
        if (reference_on)
            start_due <= #(startup) start_number;
        else
            bias_ok = 1'b0;
    end

    always @(start_due)
        if (start_due == start_number && reference_on)
            bias_ok = 1'b1;

    // oscillator envelope
    // the analog clamp is the OR of the sequencer's clamp and the power-down, so either one holds it
    assign hold = clamp !== 1'b0 || pd !== 1'b0 || vddd_on !== 1'b1;

    always @(hold) begin
        release_number++;
        if (hold) begin
            envelope = HELD;
        end else begin
            envelope = GROWING;
            release_due <= #(settling) release_number;
        end
    end

    always @(release_due)
        if (release_due == release_number && !hold)
            envelope = SETTLED;

    assign settled = envelope == SETTLED;

endmodule
