// miniwakeadc as a real-number analog core around the SAR logic RTL.
`timescale 1ns / 1ps

module miniwakeadc_model (
    input  real        vinp,
    input  real        vinn,
    input  real        slope_p,     // dvinp/dt in V/s
    input  real        slope_n,
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    output logic [9:0] dout,
    output logic       eoc
);

    logic       sample, ckc, cmp;
    logic [9:0] dp, dn;

    adc_core core (
        .vinp(vinp), .vinn(vinn), .slope_p(slope_p), .slope_n(slope_n),
        .sample(sample), .ckc(ckc), .dp(dp), .dn(dn), .cmp(cmp)
    );

    sar_logic logic_block (
        .clk(clk), .rst_n(rst_n), .pd(pd), .cmp(cmp),
        .sample(sample), .ckc(ckc), .dp(dp), .dn(dn), .dout(dout), .eoc(eoc)
    );

endmodule
