// SCIRA comparator with its SR latch
`timescale 1ns/1ps

module scira_comparator_model
    import scira_model_pkg::*;
#(
    parameter realtime DECISION_DELAY = 2ns
) (
    input  real  TOPP,
    input  real  TOPN,
    input  wire  CLKC,
    input  wire  SEL8,
    output logic OUTP = 1'b0,
    output logic OUTN = 1'b1
);

    real offset_cm [TABLE_POINTS];
    real offset_v [2][TABLE_POINTS];
    real noise_v [2];

    // Load the offset table and the noise of each pair, 10-bit pair first
    initial begin
        for (int i = 0; i < TABLE_POINTS; i++) begin
            offset_cm[i] = table_entry("cmp_offset_cm_v", i);
            offset_v[0][i] = table_entry("cmp_offset_10b_v", i);
            offset_v[1][i] = table_entry("cmp_offset_8b_v", i);
        end
        noise_v[0] = noise_on() ? parameter_value("cmp_noise_10b_v") : 0.0;
        noise_v[1] = noise_on() ? parameter_value("cmp_noise_8b_v") : 0.0;
    end

    // Interpolate the offset in common mode, flat outside the table
    function automatic real offset(input real cm, input bit pair);
        if (cm <= offset_cm[0])
            return offset_v[pair][0];
        for (int i = 1; i < TABLE_POINTS; i++)
            if (cm <= offset_cm[i])
                return offset_v[pair][i - 1] + (offset_v[pair][i] - offset_v[pair][i - 1])
                       * (cm - offset_cm[i - 1]) / (offset_cm[i] - offset_cm[i - 1]);
        return offset_v[pair][TABLE_POINTS - 1];
    endfunction

    // Decide on the rising strobe and latch until the next one
    always @(posedge CLKC) begin
        real cm;
        real vin;
        cm = (TOPP + TOPN) / 2.0;
        vin = TOPP - TOPN + offset(cm, SEL8) + noise_v[SEL8] * gauss();
        OUTP <= #(DECISION_DELAY) vin > 0.0;
        OUTN <= #(DECISION_DELAY) !(vin > 0.0);
    end

endmodule
