// SCIRA logic bench around the model
`timescale 1ns/1ps

module tb_scira_logic
    import scira_model_pkg::*;
;

    localparam realtime PERIOD = 50ns;
    localparam int      CODES_PER_MODE = 48;
    localparam int      PRINT_LIMIT = 20;
    localparam int      CYCLE_LIMIT = 20000;
    localparam real     OVERRANGE_V = 1.3;

    logic CLK = 1'b0;
    logic RST_N;
    logic MODE8 = 1'b0;
    real  VINP;
    real  VINN;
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

    // Count the checks
    int failures = 0;
    int checks = 0;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            if (failures <= PRINT_LIMIT)
                $display("  FAIL at %0.1f ns: %s", $realtime, what);
        end
    endtask

    // Compute the ideal transfer with noise and mismatch off
    // The comparator decides on a strict inequality, so a level exactly on a
    // threshold reads the lower code. The levels below keep clear of them.
    real step;

    function automatic int ideal_code(input real level, input bit mode8);
        int code;
        if (mode8) begin
            code = 128 + int'($floor(level / (4.0 * step)));
            return (code < 0 ? 0 : code > 255 ? 255 : code) << 2;
        end
        code = 512 + int'($floor(level / step));
        return code < 0 ? 0 : code > 1023 ? 1023 : code;
    endfunction

    // Draw levels a tenth of a step or more from every threshold
    int  level_seed = 7;
    int  draws = 0;
    real level = 0.0;

    function automatic real next_level();
        int  k;
        real fraction;
        draws++;
        if (draws % 16 == 5)
            return OVERRANGE_V;
        if (draws % 16 == 13)
            return -OVERRANGE_V;
        k = ($random(level_seed) % 530);
        fraction = 0.1 + 0.8 * real'($random(level_seed) & 16'hffff) / 65535.0;
        return (real'(k) + fraction) * step;
    endfunction

    // Conversion state seen by the scoreboard
    bit      in_reset = 1'b1;
    bit      priming = 1'b0;
    bit      converting = 1'b0;
    bit      conv_mode = 1'b0;
    realtime conv_start = 0.0;
    int      expected_code[$];
    bit      expected_mode[$];
    int      delivered[2] = '{0, 0};
    int      overrange[2][2] = '{'{0, 0}, '{0, 0}};
    event    conversion_started;

    // Apply a new level and take the mode as each conversion starts
    always @(posedge adc.SAMPLE) begin
        check(adc.DP === 9'd0 && adc.DN === 9'd0,
              $sformatf("DP %b and DN %b at 0 as SAMPLE rises", adc.DP, adc.DN));
        if (converting && !in_reset)
            check($realtime - conv_start == PERIOD * (conv_mode ? 10 : 20),
                  $sformatf("conversion of %0.1f ns in mode %0d", $realtime - conv_start, conv_mode));
        conv_start = $realtime;
        conv_mode = MODE8;
        converting = 1'b1;
        level = next_level();
        VINP = 0.6 + level / 2.0;
        VINN = 0.6 - level / 2.0;
        -> conversion_started;
    end

    // Expect a code from each conversion once the sample is held
    always @(negedge adc.SAMPLE)
        if (!in_reset && converting) begin
            if (priming) begin
                priming = 1'b0;
            end else begin
                check(expected_code.size() == 0, "previous code delivered before the next sample");
                expected_code.push_back(ideal_code(level, conv_mode));
                expected_mode.push_back(conv_mode);
            end
        end

    // Hold the mode through every decision
    always @(posedge adc.CLKC)
        check(adc.SEL8 === conv_mode, $sformatf("SEL8 %b in a mode %0d conversion", adc.SEL8, conv_mode));

    // Check each code as DVALID flags it
    always @(negedge CLK)
        if (DVALID === 1'b1) begin
            if (expected_code.size() == 0) begin
                check(1'b0, "DVALID with no code due");
            end else begin
                int code;
                bit mode8;
                code = expected_code.pop_front();
                mode8 = expected_mode.pop_front();
                check(DOUT === code[9:0] && DMODE === mode8,
                      $sformatf("DOUT %0d DMODE %b, expected %0d in mode %0d", DOUT, DMODE, code, mode8));
                if (mode8)
                    check(DOUT[1:0] === 2'b00, "8-bit code with DOUT[1:0] at 0");
                delivered[mode8]++;
                if (code == 0)
                    overrange[mode8][0]++;
                if (code == (mode8 ? 1020 : 1023))
                    overrange[mode8][1]++;
            end
        end

    // Check the outputs on reset assertion
    always @(negedge RST_N) begin
        in_reset = 1'b1;
        converting = 1'b0;
        expected_code.delete();
        expected_mode.delete();
        #1;
        check(adc.SAMPLE === 1'b0 && adc.SEL8 === 1'b0 && adc.DP === 9'd0 && adc.DN === 9'd0
              && DOUT === 10'd0 && DMODE === 1'b0 && DVALID === 1'b0,
              "outputs clear at once on reset assertion");
        @(negedge CLK) #1;
        check(adc.CLKC === 1'b0, "CLKC low from the first falling edge in reset");
    end

    always @(posedge RST_N) begin
        in_reset = 1'b0;
        priming = 1'b1;
    end

    // Wait for a conversion start, or count a failure after three long conversions
    task automatic wait_start();
        fork : wait_or_give_up
            begin
                @(conversion_started);
                disable wait_or_give_up;
            end
            begin
                repeat (60) @(posedge CLK);
                check(1'b0, "no conversion start within 60 cycles");
                disable wait_or_give_up;
            end
        join
    endtask

    task automatic convert_codes(input bit mode8, input int count);
        int earlier;
        $display("%0d-bit codes", mode8 ? 8 : 10);
        #9 MODE8 = mode8;
        earlier = delivered[mode8];
        repeat (count + 2)
            wait_start();
        @(negedge CLK) #1;
        check(delivered[mode8] - earlier >= count,
              $sformatf("%0d of %0d %0d-bit codes delivered", delivered[mode8] - earlier, count, mode8 ? 8 : 10));
    endtask

    // Assert reset at a cycle offset of a conversion, release it mid-cycle
    task automatic reset_at(input bit mode8, input int offset);
        #9 MODE8 = mode8;
        do wait_start(); while (conv_mode != mode8);
        #(offset * PERIOD + 5ns);
        RST_N = 1'b0;
        repeat (3) @(posedge CLK);
        #(PERIOD / 2 + 5ns);
        RST_N = 1'b1;
        repeat (3)
            wait_start();
    endtask

    // Give up after a fixed number of cycles
    int cycles = 0;

    always @(posedge CLK) begin
        cycles++;
        if (cycles > CYCLE_LIMIT) begin
            check(1'b0, "cycle limit reached");
            $display("failures = %0d", failures);
            $finish;
        end
    end

    initial begin
        step = parameter_value("atten_p") * parameter_value("vref_v") / 512.0;
        if (parameter_value("atten_n") != parameter_value("atten_p"))
            $fatal(1, "the bench's ideal transfer needs atten_p equal to atten_n");
        VINP = 0.6;
        VINN = 0.6;

        // Power up in reset
        $display("power-up reset");
        RST_N = 1'b0;
        repeat (4) @(posedge CLK);
        #10 RST_N = 1'b1;

        // Convert in each mode
        convert_codes(1'b0, CODES_PER_MODE);
        convert_codes(1'b1, CODES_PER_MODE);
        convert_codes(1'b0, 4);

        // Toggle MODE8 at every cycle offset, in both clock phases
        for (int from = 0; from < 2; from++) begin
            $display("MODE8 toggles during %0d-bit conversions", from ? 8 : 10);
            for (int offset = 0; offset < (from ? 10 : 20); offset++)
                for (int phase = 0; phase < 2; phase++) begin
                    MODE8 = from[0];
                    do wait_start(); while (conv_mode != from[0]);
                    #(offset * PERIOD + (phase ? 34ns : 9ns));
                    check(adc.SEL8 === from[0], "SEL8 holds through the toggle");
                    MODE8 = ~from[0];
                    wait_start();
                    #1;
                    check(adc.SEL8 === ~from[0],
                          $sformatf("toggle at offset %0d phase %0d lands on the next conversion", offset, phase));
                end
        end

        // Reset in every cycle of a conversion
        for (int mode8 = 0; mode8 < 2; mode8++) begin
            $display("resets during %0d-bit conversions", mode8 ? 8 : 10);
            for (int offset = 0; offset < (mode8 ? 10 : 20); offset++)
                reset_at(mode8[0], offset);
        end
        convert_codes(1'b0, 4);

        // Print the summary
        check(overrange[0][0] > 0 && overrange[0][1] > 0, "10-bit codes 0 and 1023 both seen");
        check(overrange[1][0] > 0 && overrange[1][1] > 0, "8-bit codes 0 and 255 both seen");
        $display("%0d 10-bit and %0d 8-bit codes checked, %0d checks", delivered[0], delivered[1], checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
