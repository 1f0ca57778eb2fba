// SCIRA conversion control testbench
`timescale 1ns/1ps

module tb_scira_ctrl;

    localparam real PERIOD = 50.0;
    localparam int  CYCLE_LIMIT = 20000;
    localparam int  PRINT_LIMIT = 30;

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

    // Count the checks
    int passed = 0;
    int failed = 0;

    task automatic check(input bit ok, input string what);
        if (ok) begin
            passed++;
        end else begin
            failed++;
            if (failed <= PRINT_LIMIT)
                $display("  FAIL at %0.1f ns: %s", $realtime, what);
        end
    endtask

    // Mode constants
    function automatic int cycles_of(input bit mode8);
        return mode8 ? 10 : 20;
    endfunction

    function automatic int track_of(input bit mode8);
        return mode8 ? 2 : 10;
    endfunction

    function automatic int decisions_of(input bit mode8);
        return mode8 ? 8 : 10;
    endfunction

    // Ideal codes for an input given in 10-bit LSB from mid-scale
    function automatic int ideal_code(input real x, input bit mode8);
        int c;
        if (mode8) begin
            c = int'($floor(x / 4.0)) + 128;
            if (c < 0) c = 0;
            if (c > 255) c = 255;
            return c << 2;
        end
        c = int'($floor(x)) + 512;
        if (c < 0) c = 0;
        if (c > 1023) c = 1023;
        return c;
    endfunction

    function automatic real input_for_code10(input int c);
        return real'(c - 512) + 0.5;
    endfunction

    function automatic real input_for_code8(input int c);
        return 4.0 * real'(c - 128) + 2.0;
    endfunction

    function automatic int dac_units(input logic [8:0] plates);
        int sum = 0;
        for (int i = 0; i < 9; i++)
            if (plates[i]) sum += 1 << i;
        return sum;
    endfunction

    // Inputs for coming conversions
    int codes10[12] = '{0, 1023, 511, 512, 510, 513, 1, 1022, 341, 682, 256, 767};
    int codes8[10]  = '{0, 255, 127, 128, 126, 129, 1, 254, 85, 170};
    real input_queue[$];
    int  seed = 1;

    function automatic real random_input();
        int c;
        c = $random(seed) & 1023;
        return input_for_code10(c);
    endfunction

    // Conversion state seen by the scoreboard
    bit       active = 1'b0;
    bit       conv_mode = 1'b0;
    real      conv_input = 0.0;
    realtime  conv_start = 0.0;
    bit       have_start = 1'b0;
    int       decisions = 0;
    int       moves = 0;
    int       last_moved_bit = -1;
    bit       decision_value = 1'b0;
    logic [9:0] decided_code = '0;
    logic [8:0] prev_dp = '0;
    logic [8:0] prev_dn = '0;
    logic [9:0] last_dout = '0;
    bit       last_dmode = 1'b0;
    bit       prev_sample = 1'b0;
    bit       prev_dvalid = 1'b0;
    int       pending_code[$];
    bit       pending_mode[$];
    int       finished = 0;
    int       finished_by_mode[2] = '{0, 0};
    int       toggled_codes = 0;
    bit       prime_expected = 1'b0;
    bit       priming = 1'b0;
    int       primed_conversions = 0;

    bit       in_reset = 1'b1;
    realtime  reset_assert_time = 0.0;
    int       edges_since_release = -1;
    bit       mode_at_edge = 1'b0;
    int       cycles = 0;

    event     conversion_started;

    // Icarus 13 gives a wrong $isunknown on a concatenation, so reduce with XOR
    function automatic bit outputs_known();
        return (^{SAMPLE, CLKC, SEL8, DP, DN, DOUT, DMODE, DVALID}) !== 1'bx;
    endfunction

    // Track the reset pin
    always @(negedge RST_N) begin
        in_reset = 1'b1;
        reset_assert_time = $realtime;
        active = 1'b0;
        have_start = 1'b0;
        pending_code.delete();
        pending_mode.delete();
        #1;
        check(DP == 9'd0 && DN == 9'd0 && SAMPLE == 1'b0 && DVALID == 1'b0
              && DOUT == 10'd0 && DMODE == 1'b0 && SEL8 == 1'b0,
              "outputs clear at once on reset assertion");
    end

    always @(posedge RST_N) begin
        in_reset = 1'b0;
        edges_since_release = 0;
        prime_expected = 1'b1;
        last_dout = '0;
        last_dmode = 1'b0;
        prev_dp = '0;
        prev_dn = '0;
        prev_sample = 1'b0;
        prev_dvalid = 1'b0;
    end

    // Answer each decision like the comparator and its SR latch
    always @(posedge CLKC) begin
        decisions++;
        #2;
        begin
            real residue;
            residue = conv_input - real'(dac_units(DP)) + real'(dac_units(DN));
            OUTP = residue > 0.0;
            OUTN = ~OUTP;
            decision_value = OUTP;
            if (decisions >= 1 && decisions <= 10)
                decided_code[10 - decisions] = OUTP;
        end
    end

    // Check every reset
    task automatic reset_checks(input string edge_name);
        if ($realtime - reset_assert_time < PERIOD)
            return;
        check(outputs_known(), {"outputs known in reset at ", edge_name});
        check(SAMPLE == 1'b0 && CLKC == 1'b0 && SEL8 == 1'b0 && DVALID == 1'b0
              && DMODE == 1'b0 && DP == 9'd0 && DN == 9'd0 && DOUT == 10'd0,
              {"outputs low in reset at ", edge_name});
    endtask

    // Check at each rising edge
    always @(posedge CLK) begin
        mode_at_edge = MODE8;
        cycles++;
        if (cycles > CYCLE_LIMIT) begin
            check(1'b0, "cycle limit reached");
            finish_run();
        end
        #1;
        if (in_reset) begin
            reset_checks("rising edge");
        end else begin
            bit rose;
            int k;

            check(outputs_known(), "outputs known at rising edge");
            check(DP == prev_dp && DN == prev_dn, "plates hold at rising edge");
            if (edges_since_release >= 0)
                edges_since_release++;

            rose = SAMPLE && !prev_sample;
            if (rose) begin
                check(DP == 9'd0 && DN == 9'd0, "plates at rest when SAMPLE rises");
                if (have_start) begin
                    check(!active, "previous conversion finished before SAMPLE rises");
                    check($realtime - 1.0 - conv_start == PERIOD * cycles_of(conv_mode),
                          $sformatf("conversion length %0.1f ns in mode %0d",
                                    $realtime - 1.0 - conv_start, conv_mode));
                end
                if (edges_since_release > 0) begin
                    check(edges_since_release == 3,
                          $sformatf("first conversion %0d rising edges after release",
                                    edges_since_release));
                    edges_since_release = -1;
                end
                check(DVALID == (pending_code.size() > 0),
                      "DVALID rises exactly when a finished code is waiting");

                active = 1'b1;
                have_start = 1'b1;
                priming = prime_expected;
                prime_expected = 1'b0;
                conv_mode = mode_at_edge;
                conv_start = $realtime - 1.0;
                conv_input = input_queue.size() > 0 ? input_queue.pop_front() : random_input();
                decisions = 0;
                moves = 0;
                last_moved_bit = -1;
                decided_code = '0;
            end

            if (have_start) begin
                k = int'(($realtime - 1.0 - conv_start) / PERIOD);
                check(SEL8 == conv_mode, "SEL8 follows the conversion mode");
                if (active) begin
                    check(SAMPLE == (k < track_of(conv_mode)),
                          $sformatf("SAMPLE at rising edge of cycle %0d", k));
                    check(CLKC == (k >= track_of(conv_mode)),
                          $sformatf("CLKC at rising edge of cycle %0d", k));
                end else begin
                    check(!SAMPLE && !CLKC, "SAMPLE and CLKC low after the last decision");
                end
            end else begin
                check(!SAMPLE && !CLKC && DP == 9'd0 && DN == 9'd0,
                      "idle before the first conversion");
            end

            if (DVALID) begin
                check(!prev_dvalid, "DVALID lasts one cycle");
                check(rose, "DVALID rises with SAMPLE");
                if (pending_code.size() > 0) begin
                    int code;
                    bit mode8;
                    code = pending_code.pop_front();
                    mode8 = pending_mode.pop_front();
                    check(DOUT == code[9:0],
                          $sformatf("DOUT %0d, expected %0d (mode %0d)", DOUT, code, mode8));
                    check(DMODE == mode8,
                          $sformatf("DMODE %0d, expected %0d", DMODE, mode8));
                    if (mode8)
                        check(DOUT[1:0] == 2'b00, "8-bit code has DOUT[1:0] at 0");
                    finished_by_mode[mode8]++;
                end else begin
                    check(1'b0, "DVALID with no finished conversion");
                end
            end else begin
                check(DOUT == last_dout && DMODE == last_dmode, "DOUT and DMODE hold");
            end

            last_dout = DOUT;
            last_dmode = DMODE;
            prev_sample = SAMPLE;
            prev_dvalid = DVALID;
            if (rose)
                -> conversion_started;
        end
    end

    // Check at each falling edge
    always @(negedge CLK) begin
        #1;
        if (in_reset) begin
            reset_checks("falling edge");
        end else begin
            logic [8:0] expect_dp;
            logic [8:0] expect_dn;
            int k;
            int j;

            check(outputs_known(), "outputs known at falling edge");
            check(CLKC == 1'b0, "CLKC low at falling edge");
            check((DP & DN) == 9'd0, "no plate moves on both sides");
            expect_dp = prev_dp;
            expect_dn = prev_dn;

            if (active) begin
                k = int'($floor(($realtime - 1.0 - conv_start) / PERIOD));
                j = k - track_of(conv_mode) + 1;
                check(SAMPLE == (k < track_of(conv_mode) - 1),
                      $sformatf("SAMPLE at falling edge of cycle %0d", k));
                check(decisions == (j > 0 ? j : 0),
                      $sformatf("%0d decisions by falling edge of cycle %0d", decisions, k));

                if (j >= 1 && j < decisions_of(conv_mode)) begin
                    if (decision_value)
                        expect_dp[9 - j] = 1'b1;
                    else
                        expect_dn[9 - j] = 1'b1;
                end else if (j == decisions_of(conv_mode)) begin
                    expect_dp = '0;
                    expect_dn = '0;
                end

                check(DP == expect_dp && DN == expect_dn,
                      $sformatf("decision %0d in mode %0d: DP %b DN %b, expected %b %b",
                                j, conv_mode, DP, DN, expect_dp, expect_dn));

                if ((DP | DN) != (prev_dp | prev_dn) && (DP | DN) != 9'd0) begin
                    moves++;
                    for (int i = 0; i < 9; i++)
                        if ((DP[i] | DN[i]) && !(prev_dp[i] | prev_dn[i]))
                            last_moved_bit = i;
                end

                if (j == decisions_of(conv_mode)) begin
                    int code;
                    code = ideal_code(conv_input, conv_mode);
                    check(moves == decisions_of(conv_mode) - 1,
                          $sformatf("%0d plate moves in mode %0d", moves, conv_mode));
                    check(last_moved_bit == (conv_mode ? 2 : 0),
                          $sformatf("last plate moved is bit %0d in mode %0d",
                                    last_moved_bit, conv_mode));
                    check(decided_code == code[9:0],
                          $sformatf("decisions give %0d, expected %0d", decided_code, code));
                    // The priming conversion after a reset gives no code
                    if (priming) begin
                        primed_conversions++;
                    end else begin
                        pending_code.push_back(code);
                        pending_mode.push_back(conv_mode);
                        finished++;
                    end
                    active = 1'b0;
                end
            end else if (!have_start) begin
                check(!SAMPLE, "SAMPLE low before the first conversion");
            end

            prev_dp = DP;
            prev_dn = DN;
        end
    end

    // Check event by event
    realtime dvalid_rise = 0.0;

    always @(posedge SAMPLE)
        check(DP == 9'd0 && DN == 9'd0, "DP and DN at 0 on the SAMPLE edge");

    always @(posedge DVALID)
        dvalid_rise = $realtime;

    always @(negedge DVALID)
        if (RST_N)
            check($realtime - dvalid_rise == PERIOD,
                  $sformatf("DVALID width %0.1f ns", $realtime - dvalid_rise));

    always @(posedge CLKC)
        check(CLK === 1'b1, "CLKC rises only while CLK is high");

    // Wait for a conversion start
    task automatic wait_start(output bit mode8);
        fork : wait_or_give_up
            begin
                @(conversion_started);
                disable wait_or_give_up;
            end
            begin
                repeat (3 * cycles_of(1'b0)) @(posedge CLK);
                check(1'b0, "no conversion start within three 10-bit conversions");
                finish_run();
            end
        join
        mode8 = conv_mode;
    endtask

    // Convert a list of codes in one mode
    task automatic run_codes(input bit mode8);
        int earlier;
        int count;
        bit started;
        int prime;

        $display("%0s codes", mode8 ? "8-bit" : "10-bit");
        earlier = finished_by_mode[mode8];
        input_queue.delete();

        // Let the release be seen before asking whether a priming conversion comes
        #1;
        prime = prime_expected;
        if (prime)
            input_queue.push_back(random_input());
        if (mode8) begin
            foreach (codes8[i])
                input_queue.push_back(input_for_code8(codes8[i]));
            count = $size(codes8);
        end else begin
            foreach (codes10[i])
                input_queue.push_back(input_for_code10(codes10[i]));
            count = $size(codes10);
        end
        repeat (count + 1 + prime) begin
            wait_start(started);
            check(started == mode8, "conversion runs in the mode under test");
        end
        check(finished_by_mode[mode8] - earlier == count,
              $sformatf("%0d of %0d %0s codes delivered", finished_by_mode[mode8] - earlier,
                        count, mode8 ? "8-bit" : "10-bit"));
    endtask

    // Assert the reset in a decision cycle and release it mid-cycle
    task automatic reset_in_conversion(input bit mode8_in_reset);
        bit mode8;
        wait_start(mode8);
        repeat (track_of(mode8) + 3) @(posedge CLK);
        #5;
        MODE8 = mode8_in_reset;
        RST_N = 1'b0;
        @(negedge CLK);
        #1 check(CLKC == 1'b0, "CLKC low from the first falling edge in reset");
        repeat (4) @(posedge CLK);
        #30 RST_N = 1'b1;
    endtask

    task automatic finish_run();
        $display("%0d conversions finished (%0d 10-bit and %0d 8-bit codes checked)",
                 finished, finished_by_mode[0], finished_by_mode[1]);
        check(primed_conversions == 3,
              $sformatf("%0d priming conversions, expected one after each of 3 releases",
                        primed_conversions));
        $display("%0d priming conversions gave no code", primed_conversions);
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    endtask

    // Stimulus
    initial begin
        bit first_mode;
        bit mode8;

        first_mode = $test$plusargs("mode8");
        MODE8 = first_mode;
        RST_N = 1'b0;
        $display("power-up reset with MODE8 %0s", first_mode ? "high" : "low");
        repeat (4) @(posedge CLK);
        #10 RST_N = 1'b1;
        run_codes(first_mode);

        $display("reset during a conversion, MODE8 held %0s", first_mode ? "high" : "low");
        reset_in_conversion(first_mode);
        run_codes(first_mode);

        $display("reset during a conversion, MODE8 changed to %0s", first_mode ? "low" : "high");
        reset_in_conversion(~first_mode);
        run_codes(~first_mode);

        // Toggle MODE8 at every cycle offset, in both clock phases
        for (int from = 0; from < 2; from++) begin
            $display("MODE8 toggles during %0s conversions", from ? "8-bit" : "10-bit");
            for (int offset = 0; offset < cycles_of(from[0]); offset++) begin
                for (int phase = 0; phase < 2; phase++) begin
                    MODE8 = from[0];
                    do wait_start(mode8); while (mode8 != from[0]);
                    #(offset * PERIOD + (phase ? 34.0 : 9.0));
                    MODE8 = ~from[0];
                    wait_start(mode8);
                    check(mode8 == ~from[0],
                          $sformatf("toggle at offset %0d phase %0d lands on next conversion",
                                    offset, phase));
                    toggled_codes++;
                end
            end
        end
        wait_start(mode8);
        wait_start(mode8);
        $display("%0d mode toggles applied", toggled_codes);

        finish_run();
    end

endmodule
