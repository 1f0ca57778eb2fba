// SCIRA routed control for co-simulation
`timescale 1ns/1ps

// The routed netlist lists its ports in alphabetical order, and d_cosim
// connects ports by position, so this wrapper restores the RTL's order.
module scira_ctrl (
    input  wire       CLK,
    input  wire       RST_N,
    input  wire       MODE8,
    input  wire       OUTP,
    input  wire       OUTN,
    output wire       SAMPLE,
    output wire       CLKC,
    output wire       SEL8,
    output wire [8:0] DP,
    output wire [8:0] DN,
    output wire [9:0] DOUT,
    output wire       DMODE,
    output wire       DVALID
);

    scira_ctrl_routed routed (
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
