// LOGBIR model bench
`timescale 1ns / 1ps

// Self-checking: power-up and range-change timing, settled values against the static equation,
// finite outputs and the noise variance. It also runs the trim procedure on the model and writes
// each range's sweeps at codes 0, 16 and 31 and at the trimmed code, at 1.62, 1.8 and 1.98 V and
// the corner's own supply, for bench/model.py. Name the parameter file with
// +logbir_parameters=FILE and the output with +logbir_sweeps=FILE.
module logbir_model_tb;
    localparam int NOISE_SAMPLES = 10000;
    localparam real HALF_WINDOW = 2.0;
    localparam real SWEEP_STEP = 5.0;
    localparam real BAND = 1e-3;
    localparam real STATIC_AGREEMENT = 1e-6;
    localparam int SUPPLIES = 3;
    localparam int CODES = 3;

    real temperature, vdd;
    real supply_list [0:SUPPLIES-1] = '{1.62, 1.8, 1.98};
    int code_list [0:CODES-1] = '{0, 16, 31};
    logic cool;
    logic [4:0] trim;
    real vref, noisy_vref;
    logic valid, noisy_valid;
    int failures, checks, output_file;

    logbir_model #(.NOISE(0)) dut (
        .temperature(temperature), .vdd(vdd), .cool(cool), .trim(trim), .vref(vref), .valid(valid));
    logbir_model #(.NOISE(1), .SEED(7)) noisy (
        .temperature(temperature), .vdd(vdd), .cool(cool), .trim(trim), .vref(noisy_vref), .valid(noisy_valid));

    // Count a failed check
    task automatic check(input bit condition, input string what);
        checks += 1;
        if (!condition) begin
            failures += 1;
            $display("FAIL: %s (vref %.6f V, valid %b at %.1f us)", what, vref, valid, $realtime / 1e3);
        end
    endtask

    function automatic bit finite(input real value);
        return value == value && value < 10.0 && value > -10.0;
    endfunction

    // Sample the settled output and hold it to the static equation
    task automatic sample(output real value);
        #(100_000.0);
        check(valid === 1'b1, "valid is high once settled");
        check(finite(vref), "vref is finite");
        value = vref;
        check(value - dut.static_vref(temperature, vdd, cool, trim) < STATIC_AGREEMENT
              && dut.static_vref(temperature, vdd, cool, trim) - value < STATIC_AGREEMENT,
              "settled vref equals the static equation");
    endtask

    // Centre slope less the target, the trim procedure's measure
    function automatic real difference(input logic range_cool, input int code);
        real centre, target, upper, lower;
        centre = range_cool ? -20.0 : 40.0;
        target = range_cool ? 0.0 : 18e-6;
        upper = dut.static_vref(centre + HALF_WINDOW, vdd, range_cool, code);
        lower = dut.static_vref(centre - HALF_WINDOW, vdd, range_cool, code);
        return (upper - lower) / (2.0 * HALF_WINDOW) - target;
    endfunction

    // Search MSB first, then take the nearer of the two bracketing codes
    function automatic int trim_procedure(input logic range_cool);
        int code, trial;
        code = 0;
        for (int bit_index = 4; bit_index >= 0; bit_index--) begin
            trial = code | (1 << bit_index);
            if (difference(range_cool, trial) <= 0.0) code = trial;
        end
        if (code < 31 && (difference(range_cool, code + 1) < 0.0 ? -difference(range_cool, code + 1) : difference(range_cool, code + 1))
                         < (difference(range_cool, code) < 0.0 ? -difference(range_cool, code) : difference(range_cool, code)))
            code += 1;
        return code;
    endfunction

    // Sweep one range at one code and supply
    task automatic sweep(input logic range_cool, input int code, input real supply, input string label);
        real low, high, value;
        low = range_cool ? -40.0 : 0.0;
        high = range_cool ? 0.0 : 85.0;
        cool = range_cool;
        trim = code;
        vdd = supply;
        #(100_000.0);
        for (real celsius = low; celsius <= high + 1e-9; celsius += SWEEP_STEP) begin
            temperature = celsius;
            sample(value);
            $fdisplay(output_file, "sweep %s %0d %0d %.4f %.4f %.9f", label, range_cool, code, supply, celsius, value);
        end
    endtask

    // Sweep one range at every comparison code and the trimmed one, at one supply
    task automatic sweep_codes(input logic range_cool, input int trimmed, input real supply);
        for (int index = 0; index < CODES; index++) sweep(range_cool, code_list[index], supply, "fixed");
        sweep(range_cool, trimmed, supply, "trimmed");
    endtask

    real powered_at, start, final_value, sum, sum_square, expected, step, corner, spectral, deviation;
    int code;
    logic own_supply;
    string output_path;

    initial begin
        failures = 0;
        checks = 0;
        temperature = 27.0;
        cool = 1'b0;
        trim = 5'd16;
        vdd = 0.0;
        #1;
        output_path = "model_sweeps.txt";
        if ($value$plusargs("logbir_sweeps=%s", output_path)) $display("model bench: writing %s", output_path);
        output_file = $fopen(output_path, "w");
        if (output_file == 0) $fatal(1, "cannot open %s", output_path);

        // Power up and check the valid flag against the power-up settling time
        $display("model bench: power-up at %.3f V", dut.corner_vdd);
        vdd = dut.corner_vdd;
        powered_at = $realtime;
        #(dut.settle[0] * 1e3 - 5.0 * dut.STEP_NS);
        check(valid === 1'b0, "valid is low before the power-up settling time");
        #(10.0 * dut.STEP_NS);
        check(valid === 1'b1, "valid is high after the power-up settling time");
        final_value = dut.static_vref(temperature, vdd, cool, trim);
        check(vref > final_value * (1.0 - BAND) && vref < final_value * (1.0 + BAND), "vref within 0.1% at valid");

        // Change the range and check the flag and the settled value
        $display("model bench: range change");
        #(100_000.0);
        cool = 1'b1;
        #(5.0 * dut.STEP_NS);
        check(valid === 1'b0, "valid is low after a range change");
        #(dut.settle[1] * 1e3 + 5.0 * dut.STEP_NS);
        final_value = dut.static_vref(temperature, vdd, cool, trim);
        check(valid === 1'b1, "valid is high after the range-step settling time");
        check(vref > final_value * (1.0 - BAND) && vref < final_value * (1.0 + BAND), "vref within 0.1% after a range change");

        // Check the noise variance against the sections' design
        $display("model bench: noise over %0d samples", NOISE_SAMPLES);
        cool = 1'b0;
        #(1_000_000.0);
        sum = 0.0;
        sum_square = 0.0;
        final_value = dut.static_vref(temperature, vdd, cool, trim);
        for (int sample_index = 0; sample_index < NOISE_SAMPLES; sample_index++) begin
            #(noisy.STEP_NS * noisy.NOISE_STEPS);
            check(finite(noisy_vref), "noisy vref is finite");
            sum += noisy_vref - final_value;
            sum_square += (noisy_vref - final_value) * (noisy_vref - final_value);
            $fdisplay(output_file, "noise %.9e", noisy_vref - final_value);
        end
        step = noisy.STEP_NS * noisy.NOISE_STEPS * 1e-9;
        expected = noisy.noise_density[0] / (2.0 * step);
        for (int k = 0; k < noisy.SECTIONS; k++) begin
            corner = 10.0 ** (k / 2.0);
            spectral = noisy.noise_density[1] * $ln($sqrt(10.0)) * 2.0 / (noisy.PI * corner);
            expected += spectral * corner * noisy.PI / 2.0;
        end
        deviation = $sqrt(sum_square / NOISE_SAMPLES - (sum / NOISE_SAMPLES) * (sum / NOISE_SAMPLES));
        $display("model bench: noise %.3f uV rms against %.3f uV rms designed", deviation * 1e6, $sqrt(expected) * 1e6);
        check(deviation > 0.8 * $sqrt(expected) && deviation < 1.25 * $sqrt(expected), "noise variance as designed");

        // Trim each range with the procedure at the corner's supply, then sweep it at each supply
        for (int range_index = 0; range_index < 2; range_index++) begin
            vdd = dut.corner_vdd;
            code = trim_procedure(range_index[0]);
            check(code >= 0 && code <= 31, "trimmed code within 0 to 31");
            $display("model bench: %s range trims to code %0d", range_index ? "cooled" : "ambient", code);
            $fdisplay(output_file, "code %0d %0d", range_index, code);
            own_supply = 1'b0;
            for (int index = 0; index < SUPPLIES; index++) begin
                sweep_codes(range_index[0], code, supply_list[index]);
                if (supply_list[index] - dut.corner_vdd < 1e-4 && dut.corner_vdd - supply_list[index] < 1e-4) own_supply = 1'b1;
            end
            if (!own_supply) sweep_codes(range_index[0], code, dut.corner_vdd);
        end

        $fdisplay(output_file, "checks %0d", checks);
        $fdisplay(output_file, "failures %0d", failures);
        $fclose(output_file);
        $display("model bench: %0d checks, failures = %0d", checks, failures);
        $finish;
    end
endmodule
