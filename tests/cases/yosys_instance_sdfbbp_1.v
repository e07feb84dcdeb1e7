// sg13g2_sdfbbp_1 alone, with every signal pin on a port of the top module.

module top (
    input wire CLK,
    input wire D,
    output wire Q,
    output wire Q_N,
    input wire RESET_B,
    input wire SCD,
    input wire SCE,
    input wire SET_B
);
    sg13g2_sdfbbp_1 dut (
        .CLK(CLK),
        .D(D),
        .Q(Q),
        .Q_N(Q_N),
        .RESET_B(RESET_B),
        .SCD(SCD),
        .SCE(SCE),
        .SET_B(SET_B)
    );
endmodule
