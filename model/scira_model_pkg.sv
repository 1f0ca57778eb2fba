// SCIRA model parameters and random draws
`timescale 1ns/1ps

package scira_model_pkg;

    localparam real BOLTZMANN = 1.380649e-23;
    localparam int  TABLE_POINTS = 4;
    localparam int  WEIGHT_POINTS = 10;

    int state;
    bit seeded = 1'b0;

    // Read one value given by the runner
    function automatic real parameter_value(input string name);
        real value;
        if (!$value$plusargs({name, "=%f"}, value))
            $fatal(1, "model parameter %s is not given", name);
        return value;
    endfunction

    // Read one entry of a four-value table given as a comma-separated list
    function automatic real table_entry(input string name, input int index);
        string text;
        real   values [TABLE_POINTS];
        if (!$value$plusargs({name, "=%s"}, text))
            $fatal(1, "model parameter %s is not given", name);
        if ($sscanf(text, "%f,%f,%f,%f", values[0], values[1], values[2], values[3]) != TABLE_POINTS)
            $fatal(1, "model parameter %s must hold %0d values, not '%s'", name, TABLE_POINTS, text);
        return values[index];
    endfunction

    // Read one entry of a comma-separated list of a given length
    function automatic real list_entry(input string name, input int index, input int count);
        string text;
        int    start;
        int    field;
        real   value;
        if (!$value$plusargs({name, "=%s"}, text))
            $fatal(1, "model parameter %s is not given", name);
        start = 0;
        field = 0;
        value = 0.0;
        for (int i = 0; i <= text.len(); i++)
            if (i == text.len() || text[i] == ",") begin
                if (field == index && $sscanf(text.substr(start, i - 1), "%f", value) != 1)
                    $fatal(1, "model parameter %s has an unreadable entry in '%s'", name, text);
                field++;
                start = i + 1;
            end
        if (field != count)
            $fatal(1, "model parameter %s must hold %0d values, not '%s'", name, count, text);
        return value;
    endfunction

    function automatic bit noise_on();
        return !$test$plusargs("noise_off");
    endfunction

    function automatic bit mismatch_on();
        return !$test$plusargs("mismatch_off");
    endfunction

    // Draw a standard normal value from the one seeded stream
    // Box-Muller on $random keeps every draw inside the language, so a run
    // repeats exactly for a given seed and draw order.
    function automatic real gauss();
        real u1;
        real u2;
        if (!seeded) begin
            if (!$value$plusargs("seed=%d", state))
                $fatal(1, "model parameter seed is not given");
            seeded = 1'b1;
        end
        u1 = (real'($random(state) & 32'h7fff_ffff) + 1.0) / 2147483649.0;
        u2 = real'($random(state) & 32'h7fff_ffff) / 2147483648.0;
        return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * 3.141592653589793 * u2);
    endfunction

endpackage
