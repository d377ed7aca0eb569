`timescale 1ns/1ps

module wake_sequencer #(
    parameter int unsigned CLAMP_CYCLES = 40,
    parameter int unsigned READY_CYCLES = 150
) (
    input  logic clk,
    input  logic pd,
    input  logic bias_ok,
    output logic clamp,
    output logic ready
);

    localparam int unsigned LAST_COUNT = CLAMP_CYCLES + READY_CYCLES;
    localparam int unsigned COUNT_WIDTH = $clog2(LAST_COUNT + 1);

    logic reset_async;
    logic [1:0] reset_sync;
    logic [1:0] bias_sync;
    logic run_n;
    logic [COUNT_WIDTH-1:0] count;

    // bias_ok is held low while the supplies ramp, so a ramp with pd already low still resets
    assign reset_async = pd | ~bias_ok;

    // reset synchroniser
    always_ff @(posedge clk or posedge reset_async) begin
        if (reset_async) reset_sync <= 2'b00;
        else             reset_sync <= {reset_sync[0], 1'b1};
    end

    assign run_n = reset_sync[1];

    // bias_ok synchroniser
    always_ff @(posedge clk or posedge reset_async) begin
        if (reset_async) bias_sync <= 2'b00;
        else             bias_sync <= {bias_sync[0], bias_ok};
    end

    // wake counter and registered outputs
    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) begin
            count <= '0;
            clamp <= 1'b1;
            ready <= 1'b0;
        end else if (bias_sync[1]) begin
            if (count != COUNT_WIDTH'(LAST_COUNT))
                count <= count + 1'b1;
            if (count == COUNT_WIDTH'(CLAMP_CYCLES - 1))
                clamp <= 1'b0;
            if (count == COUNT_WIDTH'(LAST_COUNT - 1))
                ready <= 1'b1;
        end
    end

endmodule
