// Latches for the Yosys mapping check, by enable level and asynchronous clear.

module latch_high (input wire gate, input wire d, output reg q);
    always @*
        if (gate)
            q = d;
endmodule

module latch_high_clear_n (input wire gate, input wire reset_b, input wire d, output reg q);
    always @*
        if (!reset_b)
            q = 1'b0;
        else if (gate)
            q = d;
endmodule

module latch_low (input wire gate_b, input wire d, output reg q);
    always @*
        if (!gate_b)
            q = d;
endmodule

module latch_low_clear_n (input wire gate_b, input wire reset_b, input wire d, output reg q);
    always @*
        if (!reset_b)
            q = 1'b0;
        else if (!gate_b)
            q = d;
endmodule
