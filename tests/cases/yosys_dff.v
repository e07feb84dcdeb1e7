// One flop with asynchronous active-low clear and one plain flop.
module yosys_dff (
    input  wire clk,
    input  wire reset_b,
    input  wire d_clear,
    input  wire d_plain,
    output reg  q_clear,
    output reg  q_plain
);

    always @(posedge clk or negedge reset_b)
        if (!reset_b)
            q_clear <= 1'b0;
        else
            q_clear <= d_clear;

    always @(posedge clk)
        q_plain <= d_plain;

endmodule
