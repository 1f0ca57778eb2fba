// SCIRA control activity testbench
`timescale 1ns/1ps

module tb_activity;

    localparam real PERIOD = 50.0;
    localparam int  SKIPPED = 2;
    localparam int  RECORDED = 16;
    localparam int  CYCLE_LIMIT = 2000;

    logic CLK = 1'b0;
    logic RST_N = 1'b0;
    logic MODE8 = 1'b0;
    logic OUTP = 1'b0;
    logic OUTN = 1'b1;

    wire       SAMPLE;
    wire       CLKC;
    wire       SEL8;
    wire [8:0] DP;
    wire [8:0] DN;
    wire [9:0] DOUT;
    wire       DMODE;
    wire       DVALID;

    scira_ctrl dut (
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

    always #(PERIOD / 2.0) CLK = ~CLK;

    // Draw each conversion's input from a fixed seed, in 10-bit LSB
    int   seed = 7;
    real  held = 0.0;
    int   starts = 0;
    int   cycles = 0;
    int   codes = 0;
    int   mode_errors = 0;
    bit   recording = 1'b0;
    string vcd;

    function automatic int dac_units(input logic [8:0] plates);
        int sum = 0;
        for (int i = 0; i < 9; i++)
            if (plates[i]) sum += 1 << i;
        return sum;
    endfunction

    // Check the mode of every recorded conversion while it holds its sample
    always @(negedge SAMPLE) begin
        held = real'($urandom(seed) % 1024) - 511.5;
        if (recording && SEL8 !== MODE8)
            mode_errors++;
    end

    // Decide like the comparator's SR latch, 3 ns after CLKC rises
    always @(posedge CLKC) begin
        real residue;
        #3;
        residue = held - real'(dac_units(DP)) + real'(dac_units(DN));
        OUTP = residue > 0.0;
        OUTN = ~OUTP;
    end

    // Record whole conversions, from one SAMPLE rise to another
    always @(posedge SAMPLE) begin
        starts++;
        if (starts == SKIPPED + 1) begin
            $display("recording %0d conversions from %0.1f ns", RECORDED, $realtime);
            $dumpfile(vcd);
            $dumpvars(2, dut);
            recording = 1'b1;
        end else if (starts == SKIPPED + 1 + RECORDED) begin
            $dumpflush;
            $display("%0d codes seen, %0d mode errors, %0.1f ns recorded",
                     codes, mode_errors, $realtime);
            $finish;
        end
    end

    always @(posedge DVALID)
        codes++;

    always @(posedge CLK) begin
        cycles++;
        if (cycles > CYCLE_LIMIT) begin
            $display("FAIL: no end of recording within %0d cycles", CYCLE_LIMIT);
            $fatal(1);
        end
    end

    initial begin
        if (!$value$plusargs("vcd=%s", vcd))
            vcd = "activity.vcd";
        MODE8 = $test$plusargs("mode8");
        $display("activity run with MODE8 %0d", MODE8);
        repeat (4) @(posedge CLK);
        #10 RST_N = 1'b1;
    end

endmodule
