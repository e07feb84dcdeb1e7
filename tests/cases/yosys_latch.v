// One latch open while its enable is high and one open while it is low with an active-low clear.
module yosys_latch (
    input  wire gate,
    input  wire gate_b,
    input  wire reset_b,
    input  wire d_high,
    input  wire d_low,
    output reg  q_high,
    output reg  q_low
);

    always @*
        if (gate)
            q_high = d_high;

    always @*
        if (!reset_b)
            q_low = 1'b0;
        else if (!gate_b)
            q_low = d_low;

endmodule
