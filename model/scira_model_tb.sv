// SCIRA model run
`timescale 1ns/1ps

module scira_model_tb;

    localparam realtime PERIOD = 50ns;
    localparam realtime RELEASE = 4 * PERIOD + 10ns;

    logic CLK = 1'b0;
    logic RST_N;
    logic MODE8;
    real  VINP;
    real  VINN;
    real  VINP_SLOPE;
    real  VINN_SLOPE;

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

    // Read the run settings
    bit     mode8;
    int     count;
    bit     sine;
    real    input_cm;
    real    amplitude;
    real    frequency;
    real    phase;
    real    levels[$];
    string  codes_path;
    int     codes_file;
    string  residues_path;
    int     residues_file = 0;
    bit     step_in_hold;
    real    step_delay_ns;

    initial begin
        string levels_path;
        int    levels_file;
        real   level;

        mode8 = $test$plusargs("mode8");
        if (!$value$plusargs("count=%d", count) || count < 1)
            $fatal(1, "no conversion count given");
        if (!$value$plusargs("codes=%s", codes_path))
            $fatal(1, "no codes file given");
        if (!$value$plusargs("input_cm_v=%f", input_cm))
            $fatal(1, "no input common mode given");

        // Read the stimulus
        sine = $value$plusargs("frequency_hz=%f", frequency);
        if (sine) begin
            if (!$value$plusargs("amplitude_v=%f", amplitude) || !$value$plusargs("phase_rad=%f", phase))
                $fatal(1, "sine without amplitude or phase");
        end else begin
            if (!$value$plusargs("levels=%s", levels_path))
                $fatal(1, "neither a sine nor a levels file given");
            levels_file = $fopen(levels_path, "r");
            if (levels_file == 0)
                $fatal(1, "cannot open %s", levels_path);
            while ($fscanf(levels_file, "%f", level) == 1)
                levels.push_back(level);
            $fclose(levels_file);
            if (levels.size() != count)
                $fatal(1, "%s holds %0d levels, expected %0d", levels_path, levels.size(), count);
        end

        codes_file = $fopen(codes_path, "w");
        if (codes_file == 0)
            $fatal(1, "cannot write %s", codes_path);
        $fdisplay(codes_file, "index input_v code");
        if ($value$plusargs("residues=%s", residues_path)) begin
            residues_file = $fopen(residues_path, "w");
            if (residues_file == 0)
                $fatal(1, "cannot write %s", residues_path);
            $fdisplay(residues_file, "index residue_v");
        end
        step_in_hold = $value$plusargs("level_step_ns=%f", step_delay_ns);
        if (step_in_hold && (sine || step_delay_ns <= 0.0))
            $fatal(1, "a level step needs levels and a positive delay");
        $display("converting %0d %0s in %0d-bit mode", count, sine ? "sine points" : "levels",
                 mode8 ? 8 : 10);
    end

    // Reset, then hold the mode
    initial begin
        MODE8 = $test$plusargs("mode8");
        RST_N = 1'b0;
        #(RELEASE) RST_N = 1'b1;
    end

    // Drive the input pins
    // The sine is updated on both clock edges, where SAMPLE can fall. SAMPLE
    // only changes once the flops clocked by that edge have updated, so the
    // switch always holds the value of its own instant.
    real differential;
    bit  primed = 1'b0;

    task automatic drive(input real value, input real rate);
        differential = value;
        VINP = input_cm + value / 2.0;
        VINN = input_cm - value / 2.0;
        VINP_SLOPE = rate / 2.0;
        VINN_SLOPE = -rate / 2.0;
    endtask

    always @(CLK)
        if (sine) begin
            real omega;
            omega = 2.0 * 3.141592653589793 * frequency;
            drive(amplitude * $sin(omega * $realtime * 1e-9 + phase),
                  amplitude * omega * $cos(omega * $realtime * 1e-9 + phase));
        end

    // Apply each level as its conversion starts tracking
    // The priming conversion after reset sees the first level too.
    int level_index = 0;

    always @(posedge adc.SAMPLE)
        if (!sine && !step_in_hold) begin
            drive(levels[level_index], 0.0);
            if (primed && level_index < count - 1)
                level_index++;
        end

    // Or step to the next level a fixed delay into each hold phase, as the
    // transistor benches do, so that the held plates see the pins move
    int holds = 0;

    always @(negedge adc.SAMPLE)
        if (!sine && step_in_hold && RST_N === 1'b1) begin
            int next;
            next = holds == 0 ? 0 : level_index + 1;
            holds++;
            #(step_delay_ns * 1ns);
            if (next < count) begin
                level_index = next;
                drive(levels[level_index], 0.0);
            end
        end

    initial drive(0.0, 0.0);

    // Keep the input of every counted conversion
    real inputs[$];

    always @(negedge adc.SAMPLE)
        if (RST_N === 1'b1) begin
            if (primed)
                inputs.push_back(differential);
            primed = 1'b1;
        end

    // Keep the top-plate difference that each decision reads
    real residue = 0.0;

    always @(posedge adc.CLKC)
        residue = adc.TOPP - adc.TOPN;

    // Write each code as DVALID flags it, with the last decision's residue
    int index = 0;

    always @(negedge CLK)
        if (DVALID === 1'b1) begin
            if ((^DOUT) === 1'bx || DMODE !== mode8)
                $fatal(1, "code %0d reads %b with DMODE %b", index, DOUT, DMODE);
            if (inputs.size() == 0)
                $fatal(1, "code %0d has no sample", index);
            $fdisplay(codes_file, "%0d %.9e %0d", index, inputs.pop_front(),
                      mode8 ? DOUT[9:2] : DOUT);
            if (residues_file != 0)
                $fdisplay(residues_file, "%0d %.9e", index, residue);
            index++;
            if (index % 1024 == 0 || index == count)
                $display("%0d of %0d codes at %0.1f us", index, count, $realtime / 1us);
            if (index == count) begin
                $fclose(codes_file);
                if (residues_file != 0)
                    $fclose(residues_file);
                $finish;
            end
        end

    // Give up after a fixed number of cycles
    int cycles = 0;

    always @(posedge CLK) begin
        cycles++;
        if (cycles > (count + 3) * (mode8 ? 10 : 20) + 20)
            $fatal(1, "only %0d of %0d codes after %0d cycles", index, count, cycles);
    end

endmodule
