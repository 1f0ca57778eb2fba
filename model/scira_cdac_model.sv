// SCIRA binary array, one side
`timescale 1ns/1ps

module scira_cdac_model
    import scira_model_pkg::*;
#(
    parameter string SIDE = "p"
) (
    input  real       HOLD,
    input  wire [8:0] D,
    output real       TOP
);

    localparam real UNITS = 512.0;

    real weight [9];
    real step;
    real moved;

    // Draw each bit's mismatch once per run, around its drawn weight
    // The dummy unit draws too and the weights are scaled back to 512 units,
    // so the attenuation keeps the whole array's spread.
    initial begin
        real sigma;
        real dummy;
        real total;
        sigma = mismatch_on() ? parameter_value("dac_unit_sigma") : 0.0;
        total = 0.0;
        for (int k = 0; k < 9; k++) begin
            weight[k] = list_entry("dac_weights", k, WEIGHT_POINTS)
                        * (1.0 + sigma / $sqrt(2.0**k) * gauss());
            total += weight[k];
        end
        dummy = list_entry("dac_weights", 9, WEIGHT_POINTS) * (1.0 + sigma * gauss());
        total += dummy;
        for (int k = 0; k < 9; k++)
            weight[k] *= UNITS / total;
        step = parameter_value({"atten_", SIDE}) * parameter_value("vref_v") / UNITS;
    end

    // Sum the units whose bottom plate is at VSS
    always @(D) begin
        moved = 0.0;
        for (int k = 0; k < 9; k++)
            if (D[k] === 1'b1)
                moved += weight[k];
    end

    // Shift the top plate down by the moved charge
    assign TOP = HOLD - step * moved;

endmodule
