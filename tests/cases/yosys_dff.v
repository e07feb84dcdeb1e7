// Flops for the Yosys mapping check, one module for each set of asynchronous controls.

module dff_plain (input wire clk, input wire d, output reg q);
    always @(posedge clk)
        q <= d;
endmodule

module dff_clear_n (input wire clk, input wire reset_b, input wire d, output reg q);
    always @(posedge clk or negedge reset_b)
        if (!reset_b)
            q <= 1'b0;
        else
            q <= d;
endmodule

module dff_preset_n (input wire clk, input wire set_b, input wire d, output reg q);
    always @(posedge clk or negedge set_b)
        if (!set_b)
            q <= 1'b1;
        else
            q <= d;
endmodule

module dff_clear_preset_n (input wire clk, input wire reset_b, input wire set_b, input wire d, output reg q);
    always @(posedge clk or negedge reset_b or negedge set_b)
        if (!reset_b)
            q <= 1'b0;
        else if (!set_b)
            q <= 1'b1;
        else
            q <= d;
endmodule
