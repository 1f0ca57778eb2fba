// SCIRA reset test
`timescale 1ns/1ps

module tb_scira_reset;

    localparam realtime PERIOD = 50ns;
    localparam int      PRINT_LIMIT = 10;

    // Reset held from time zero with no edge, unless +reset_edge asks for an
    // unknown start that is driven low after 10 ns
    logic CLK = 1'b0;
    logic RST_N = 1'b0;
    logic MODE8;
    real  VINP = 0.62;
    real  VINN = 0.58;
    real  VINP_SLOPE = 0.0;
    real  VINN_SLOPE = 0.0;

    wire [9:0] DOUT;
    wire       DMODE;
    wire       DVALID;

    scira_adc_model adc (
        .VINP      (VINP),
        .VINN      (VINN),
        .VINP_SLOPE(VINP_SLOPE),
        .VINN_SLOPE(VINN_SLOPE),
        .CLK       (CLK),
        .RST_N     (RST_N),
        .MODE8     (MODE8),
        .DOUT      (DOUT),
        .DMODE     (DMODE),
        .DVALID    (DVALID)
    );

    always #(PERIOD / 2) CLK = ~CLK;

    // Count the unknown outputs at each check
    int  unknowns = 0;
    int  checks = 0;
    bit  watching = 1'b0;
    bit  mode_known;
    string phase = "power-up";

    function automatic bit unknown(input logic [9:0] value);
        return (^value) === 1'bx;
    endfunction

    task automatic look(input string edge_name);
        string bad;
        checks++;
        bad = "";
        if (unknown(adc.SAMPLE)) bad = {bad, " SAMPLE"};
        if (unknown(adc.CLKC))   bad = {bad, " CLKC"};
        if (unknown(adc.SEL8))   bad = {bad, " SEL8"};
        if (unknown(adc.DP))     bad = {bad, " DP"};
        if (unknown(adc.DN))     bad = {bad, " DN"};
        if (unknown(DOUT))       bad = {bad, " DOUT"};
        if (unknown(DMODE))      bad = {bad, " DMODE"};
        if (unknown(DVALID))     bad = {bad, " DVALID"};
        if (bad != "") begin
            unknowns++;
            if (unknowns <= PRINT_LIMIT)
                $display("  unknown at %0.1f ns (%0s, %0s):%0s", $realtime, phase, edge_name, bad);
        end
    endtask

    always @(CLK)
        if (watching) begin
            #1;
            look(CLK ? "rising edge" : "falling edge");
        end

    // Watch through reset and until the outputs may depend on MODE8
    // With MODE8 unknown, the first conversion start (the third rising edge
    // after a release mid-cycle) loads it into the mode register, so the watch
    // stops at the falling edge before. Otherwise it runs until two codes.
    int codes = 0;

    always @(posedge DVALID)
        codes++;

    task automatic watch_after_release();
        codes = 0;
        if (mode_known) begin
            fork : until_codes
                wait (codes == 2);
                begin
                    repeat (100) @(posedge CLK);
                    unknowns++;
                    $display("  no two codes within 100 cycles (%0s)", phase);
                end
            join_any
            disable until_codes;
        end else begin
            repeat (2) @(posedge CLK);
        end
        @(negedge CLK) #2;
        watching = 1'b0;
    endtask

    initial begin
        string mode;

        if (!$value$plusargs("mode8=%s", mode) || !(mode == "0" || mode == "1" || mode == "x"))
            $fatal(1, "give +mode8=0, 1 or x");
        MODE8 = mode == "0" ? 1'b0 : mode == "1" ? 1'b1 : 1'bx;
        mode_known = mode != "x";
        $display("MODE8 held at %0s, reset %0s", mode,
                 $test$plusargs("reset_edge") ? "driven low after an unknown start" : "low from time zero");

        // Power up in reset
        if ($test$plusargs("reset_edge")) begin
            RST_N = 1'bx;
            #10 RST_N = 1'b0;
        end
        @(posedge CLK);
        @(posedge CLK);
        watching = 1'b1;
        repeat (3) @(posedge CLK);
        #10 RST_N = 1'b1;
        phase = "after power-up release";
        watch_after_release();

        // Reset in a decision cycle, after MODE8 has been loaded
        repeat (27) @(posedge CLK);
        #5 RST_N = 1'b0;
        phase = "mid-run reset";
        @(negedge CLK);
        watching = 1'b1;
        repeat (3) @(posedge CLK);
        #30 RST_N = 1'b1;
        phase = "after mid-run release";
        watch_after_release();

        $display("%0d checks", checks);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
