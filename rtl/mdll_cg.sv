// mdll_cg: the loop logic's clock gate (architecture, section 4, standby): a latch transparent
// while clk is low and an AND (the library's integrated clock-gating cell in the flow). gclk
// follows clk at an edge when en was 1 in the low phase before it; en must not change while clk
// is high (it comes from a flop on the same clock).

`timescale 1ns / 1ps

module mdll_cg (
    input  logic clk,
    input  logic en,
    output logic gclk
);
    logic en_l;
    always_latch if (!clk) en_l = en;
    assign gclk = clk & en_l;
endmodule
