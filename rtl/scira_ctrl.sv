// SCIRA conversion control
`timescale 1ns/1ps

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

    logic       reset_meta;
    logic       reset_sync;
    logic       convert;
    logic       tracking;
    logic [3:0] track_count;
    logic       mode;
    logic [1:0] primed;
    logic [9:0] code;
    logic [9:0] dout_q;
    logic       dmode_q;
    logic       dvalid_q;
    wire  [8:0] plate_p;
    wire  [8:0] plate_n;

    wire rst_n = reset_sync;

    // Decode the sequence
    wire [8:0] moved = plate_p | plate_n;
    wire [8:0] next_bit = {~moved[8], moved[8:1] & ~moved[7:0]};
    wire       last = mode ? moved[2] : moved[0];
    wire       track_end = track_count == (mode ? 4'd2 : 4'd10);
    wire       start = ~convert & (track_count == 4'd1);

    // Gate the clocks
    wire track_clk;
    wire code_clk;
    wire out_clk;

    sky130_fd_sc_hd__dlclkp_1 clkc_gate  (.GCLK(CLKC),      .GATE(convert),        .CLK(CLK));
    sky130_fd_sc_hd__dlclkp_1 track_gate (.GCLK(track_clk), .GATE(~convert),       .CLK(CLK));
    sky130_fd_sc_hd__dlclkp_1 code_gate  (.GCLK(code_clk),  .GATE(convert & last), .CLK(CLK));
    sky130_fd_sc_hd__dlclkp_1 out_gate   (.GCLK(out_clk),   .GATE(start),          .CLK(CLK));

    // Synchronise the reset release
    // The synchroniser runs on the tracking clock to save power. That clock is
    // never stopped while the synchroniser is in reset, because convert is then 0.
    always_ff @(posedge track_clk or negedge RST_N)
        if (!RST_N) begin
            reset_meta <= 1'b0;
            reset_sync <= 1'b0;
        end else begin
            reset_meta <= 1'b1;
            reset_sync <= reset_meta;
        end

    // Count the tracking cycles
    // The count runs from 1 and resets to 0, so the falling edge that follows
    // the reset release steps it to 1 just ahead of the first conversion.
    always_ff @(negedge track_clk or negedge rst_n)
        if (!rst_n)
            track_count <= 4'd0;
        else if (track_end)
            track_count <= 4'd1;
        else
            track_count <= track_count + 4'd1;

    // Mark the decision cycles
    always_ff @(negedge CLK or negedge rst_n)
        if (!rst_n)
            convert <= 1'b0;
        else if (convert)
            convert <= ~last;
        else
            convert <= track_end;

    // Start tracking on a rising edge
    // SAMPLE stays low through the half cycle after the last decision, while
    // the bottom plates return and the top plates settle back to the held sample.
    always_ff @(posedge CLK or negedge rst_n)
        if (!rst_n)
            tracking <= 1'b0;
        else
            tracking <= ~convert;

    assign SAMPLE = tracking & ~convert;

    // Move the bottom plates
    // Each group of three plates is clocked only at its own decisions and at
    // the last one, which clears every plate. The moved plates also point to the
    // next bit, so every decision must raise exactly one of OUTP and OUTN, as the
    // comparator's SR latch does.
    genvar group;
    generate
        for (group = 0; group < 3; group++) begin : sar
            localparam int LOW = 3 * group;

            logic [2:0] move_p;
            logic [2:0] move_n;
            wire        sar_clk;
            wire  [2:0] select = next_bit[LOW +: 3];

            sky130_fd_sc_hd__dlclkp_1 sar_gate (
                .GCLK(sar_clk),
                .GATE(convert & (last | (|select))),
                .CLK (CLK)
            );

            always_ff @(negedge sar_clk or negedge rst_n)
                if (!rst_n) begin
                    move_p <= 3'b000;
                    move_n <= 3'b000;
                end else if (last) begin
                    move_p <= 3'b000;
                    move_n <= 3'b000;
                end else begin
                    move_p <= move_p | (select & {3{OUTP}});
                    move_n <= move_n | (select & {3{OUTN}});
                end

            assign plate_p[LOW +: 3] = move_p;
            assign plate_n[LOW +: 3] = move_n;
        end
    endgenerate

    // Capture the code at the last decision
    always_ff @(negedge code_clk or negedge rst_n)
        if (!rst_n)
            code <= 10'd0;
        else if (mode)
            code <= {plate_p[8:2], OUTP, 2'b00};
        else
            code <= {plate_p, OUTP};

    // Load the outputs and the mode at each conversion start
    // The first conversion after reset only primes the switches' boost
    // capacitors, which charge fully once SAMPLE has fallen, so its code is
    // dropped. primed[1] is set from the start of the second conversion on.
    always_ff @(posedge out_clk or negedge rst_n)
        if (!rst_n) begin
            dout_q  <= 10'd0;
            dmode_q <= 1'b0;
            mode    <= 1'b0;
            primed  <= 2'b00;
        end else begin
            if (primed[1]) begin
                dout_q  <= code;
                dmode_q <= mode;
            end
            mode   <= MODE8;
            primed <= {primed[0], 1'b1};
        end

    // Flag a new code
    always_ff @(posedge track_clk or negedge rst_n)
        if (!rst_n)
            dvalid_q <= 1'b0;
        else
            dvalid_q <= start & primed[1];

    assign SEL8   = mode;
    assign DP     = plate_p;
    assign DN     = plate_n;
    assign DOUT   = dout_q;
    assign DMODE  = dmode_q;
    assign DVALID = dvalid_q;

endmodule
