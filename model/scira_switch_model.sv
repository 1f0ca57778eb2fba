// SCIRA sampling switches
`timescale 1ns/1ps

module scira_switch_model
    import scira_model_pkg::*;
(
    input  real VINP,
    input  real VINN,
    input  real VINP_SLOPE,
    input  real VINN_SLOPE,
    input  wire SAMPLE,
    output real HOLDP,
    output real HOLDN
);

    real cm;
    real h0, h1, h2, h3;
    real t0, t1, t2;
    real ktc_sigma;
    real feed;
    real held_p;
    real held_n;
    real pin_p;
    real pin_n;

    // Load the held-sample fit and the kT/C noise
    initial begin
        cm = parameter_value("held_cm_v");
        h0 = parameter_value("held_h0_v");
        h1 = parameter_value("held_h1");
        h2 = parameter_value("held_h2_per_v");
        h3 = parameter_value("held_h3_per_v2");
        t0 = parameter_value("held_t0_s");
        t1 = parameter_value("held_t1_s_per_v");
        t2 = parameter_value("held_t2_s_per_v2");
        feed = parameter_value("held_feed");
        ktc_sigma = $sqrt(BOLTZMANN * (parameter_value("temp_c") + 273.15)
                          / parameter_value("c_array_f"));
        if (!noise_on())
            ktc_sigma = 0.0;
    end

    // Hold the sample as SAMPLE falls
    // The input slope comes in on its own ports because a real net carries no
    // derivative.
    always @(negedge SAMPLE) begin
        real x;
        real slope;
        real held;
        x = VINP - VINN;
        slope = VINP_SLOPE - VINN_SLOPE;
        held = h0 + h1 * x + h2 * x**2 + h3 * x**3 + (t0 + t1 * x + t2 * x**2) * slope;
        held_p = cm + held / 2.0 + ktc_sigma * gauss();
        held_n = cm - held / 2.0 + ktc_sigma * gauss();
        pin_p = VINP;
        pin_n = VINN;
    end

    // Track the input while SAMPLE is high
    // While it holds, a pin that moves still reaches its top plate through the
    // open switch's capacitance, by feed of the pin's step.
    assign HOLDP = SAMPLE ? VINP : held_p + feed * (VINP - pin_p);
    assign HOLDN = SAMPLE ? VINN : held_n + feed * (VINN - pin_n);

endmodule
