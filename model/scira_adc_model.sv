// SCIRA real-number model
`timescale 1ns/1ps

module scira_adc_model (
    input  real       VINP,
    input  real       VINN,
    input  real       VINP_SLOPE,
    input  real       VINN_SLOPE,
    input  wire       CLK,
    input  wire       RST_N,
    input  wire       MODE8,
    output wire [9:0] DOUT,
    output wire       DMODE,
    output wire       DVALID
);

    real       HOLDP;
    real       HOLDN;
    real       TOPP;
    real       TOPN;
    wire       SAMPLE;
    wire       CLKC;
    wire       SEL8;
    wire       OUTP;
    wire       OUTN;
    wire [8:0] DP;
    wire [8:0] DN;

    // Core
    scira_switch_model switches (
        .VINP      (VINP),
        .VINN      (VINN),
        .VINP_SLOPE(VINP_SLOPE),
        .VINN_SLOPE(VINN_SLOPE),
        .SAMPLE    (SAMPLE),
        .HOLDP     (HOLDP),
        .HOLDN     (HOLDN)
    );

    scira_comparator_model comparator (
        .TOPP(TOPP),
        .TOPN(TOPN),
        .CLKC(CLKC),
        .SEL8(SEL8),
        .OUTP(OUTP),
        .OUTN(OUTN)
    );

    // Arrays
    scira_cdac_model #(.SIDE("p")) dacp (.HOLD(HOLDP), .D(DP), .TOP(TOPP));
    scira_cdac_model #(.SIDE("n")) dacn (.HOLD(HOLDN), .D(DN), .TOP(TOPN));

    // Conversion control
    scira_ctrl ctrl (
        .CLK   (CLK),
        .RST_N (RST_N),
        .MODE8 (MODE8),
        .OUTP  (OUTP),
        .OUTN  (OUTN),
        .SAMPLE(SAMPLE),
        .CLKC  (CLKC),
        .SEL8  (SEL8),
        .DP    (DP),
        .DN    (DN),
        .DOUT  (DOUT),
        .DMODE (DMODE),
        .DVALID(DVALID)
    );

endmodule
