// Clock gate

`timescale 1ns / 1ps

module clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

    logic enable_latched;

    // latch while the clock is low
    always_latch begin
        if (!clk) enable_latched = enable;
    end

    assign gated_clk = clk && enable_latched;

endmodule
