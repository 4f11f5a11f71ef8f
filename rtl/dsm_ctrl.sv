// Modulator control logic
`timescale 1ns / 1ps

module dsm_ctrl (
    input  logic       clk,
    input  logic       pd,
    input  logic       bias_ok,
    input  logic [6:0] therm,
    output logic [7:0] dwa,
    output logic [2:0] code,
    output logic       ready,
    output logic       rsti
);

    // READY must rise within 64 clocks of PD falling. BIAS_OK takes up to about 20 of them at
    // ss_cold and the release 2 more, which leaves 42; 36 keeps some spare.
    localparam int unsigned RESET_CLOCKS = 8;
    localparam int unsigned READY_CLOCKS = 36;

    // Synchronise reset release
    logic reset_async;
    logic [1:0] sync;
    logic reset;

    assign reset_async = pd | ~bias_ok;

    always_ff @(posedge clk or posedge reset_async) begin
        if (reset_async) sync <= 2'b00;
        else sync <= {sync[0], 1'b1};
    end

    assign reset = ~sync[1];

    // Count thermometer ones
    logic [2:0] ones;

    always_comb begin
        ones = 3'd0;
        for (int i = 0; i < 7; i++) ones = ones + {2'b00, therm[i]};
    end

    // Rotate the thermometer code to the pointer
    // The code itself is the selection window, so the path from the comparators to the DAC is
    // three mux levels with no adder. A bubble still selects exactly as many units as the code.
    logic [2:0] pointer;
    logic [7:0] window;
    logic [15:0] doubled;

    assign window = {1'b0, therm};
    assign doubled = {window, window} << pointer;
    assign dwa = doubled[15:8];

    // Advance pointer and register code
    always_ff @(posedge clk or posedge reset) begin
        if (reset) begin
            pointer <= 3'd0;
            code <= 3'd0;
        end else begin
            pointer <= pointer + ones;
            code <= ones;
        end
    end

    // Sequence integrator reset and ready
    logic [5:0] count;

    always_ff @(posedge clk or posedge reset) begin
        if (reset) begin
            count <= 6'd0;
            rsti <= 1'b1;
            ready <= 1'b0;
        end else begin
            if (count != 6'(READY_CLOCKS - 1)) count <= count + 6'd1;
            if (count == 6'(RESET_CLOCKS - 1)) rsti <= 1'b0;
            if (count == 6'(READY_CLOCKS - 1)) ready <= 1'b1;
        end
    end

endmodule
