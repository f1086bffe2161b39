// LOGBIR real-number model
`timescale 1ns / 1ps

// Vref = VD2(T) + Vov1 - Vov2, where the output pair M1/M2 shares one source, so that in strong
// inversion Vov1 - Vov2 = Vov2 (sqrt(r W2/W1) - 1) with r = I1/I2. Every term below is one
// block of the circuit, and its parameters come from that block's own simulations at the corner
// and at the supply's ends (bench/model.py), never from the whole circuit's output. The supply
// enters where the blocks carry it: D2's voltage, I_T, the drains of M3 and the trim units against
// M4's, and the drain of M1 and the output tail against M2's.
module logbir_model #(
    parameter string PARAMETERS = "model_parameters.txt",
    parameter int SEED = 1,
    parameter bit NOISE = 1,
    // Update the output every STEP_NS and draw noise every NOISE_STEPS steps (Nyquist 25 kHz)
    parameter real STEP_NS = 100.0,
    parameter int NOISE_STEPS = 200
) (
    input  real        temperature,
    input  real        vdd,
    input  logic       cool,
    input  logic [4:0] trim,
    output real        vref,
    output logic       valid
);
    localparam real BOLTZMANN = 1.380649e-23;
    localparam real CHARGE = 1.602176634e-19;
    localparam real ZERO_CELSIUS = 273.15;
    localparam real REFERENCE_KELVIN = 300.15;
    localparam real PI = 3.141592653589793;
    localparam real MICRO = 1e6;
    localparam int COEFFICIENTS = 4;
    localparam int SECTIONS = 9;
    localparam real SUPPLY_GOOD = 1.5;
    localparam real SETTLE_BAND = 1e-3;

    // Parameters of each block
    real corner_vdd;
    real diode [0:2];
    real diode_supply;
    real diode_current [0:COEFFICIENTS-1];
    real ratio [0:COEFFICIENTS-1];
    real bias [0:COEFFICIENTS-1];
    real bias_supply;
    real bias_drain [0:COEFFICIENTS-1];
    real bias_drain_square [0:COEFFICIENTS-1];
    real pair_slope [0:COEFFICIENTS-1];
    real pair_current [0:COEFFICIENTS-1];
    real trim_strength [0:COEFFICIENTS-1];
    real pair_supply [0:COEFFICIENTS-1];
    real trim_supply [0:COEFFICIENTS-1];
    real width [0:4];
    real mirror [0:1][0:COEFFICIENTS-1];
    real mirror_level [0:1][0:COEFFICIENTS-1];
    real offset [0:1][0:COEFFICIENTS-1];
    real square [0:1][0:COEFFICIENTS-1];
    real mobility [0:1][0:COEFFICIENTS-1];
    real moderate [0:1][0:COEFFICIENTS-1];
    real drain [0:1][0:COEFFICIENTS-1];
    real drain_square [0:1];
    real tail [0:1][0:COEFFICIENTS-1];
    real tail_slope [0:1][0:COEFFICIENTS-1];
    real tail_root [0:1][0:COEFFICIENTS-1];
    real tail_supply [0:1][0:COEFFICIENTS-1];
    real settle [0:1];
    real range_step;
    real noise_density [0:1];
    real pair_offset;
    real output_offset;
    int loaded;

    // Read the parameter file, named by +logbir_parameters=FILE or else PARAMETERS
    task automatic load();
        int file, status, index, expected;
        string name, path;
        real value;
        path = PARAMETERS;
        if ($value$plusargs("logbir_parameters=%s", path)) $display("logbir_model: parameters from %s", path);
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "logbir_model: cannot open %s", path);
        loaded = 0;
        expected = 0;
        while (!$feof(file)) begin
            status = $fscanf(file, "%s %d %f\n", name, index, value);
            if (status != 3) $fatal(1, "logbir_model: %s has a line that is not 'name index value'", path);
            if (value != value) $fatal(1, "logbir_model: %s %0d is not a number", name, index);
            loaded += 1;
            if (name == "corner_vdd") corner_vdd = value;
            else if (name == "diode") diode[index] = value;
            else if (name == "diode_supply") diode_supply = value;
            else if (name == "diode_current") diode_current[index] = value;
            else if (name == "ratio") ratio[index] = value;
            else if (name == "bias") bias[index] = value;
            else if (name == "bias_supply") bias_supply = value;
            else if (name == "bias_drain") bias_drain[index] = value;
            else if (name == "bias_drain_square") bias_drain_square[index] = value;
            else if (name == "pair_slope") pair_slope[index] = value;
            else if (name == "pair_current") pair_current[index] = value;
            else if (name == "trim_strength") trim_strength[index] = value;
            else if (name == "pair_supply") pair_supply[index] = value;
            else if (name == "trim_supply") trim_supply[index] = value;
            else if (name == "width") width[index] = value;
            else if (name == "mirror_ambient") mirror[0][index] = value;
            else if (name == "mirror_cooled") mirror[1][index] = value;
            else if (name == "mirror_level_ambient") mirror_level[0][index] = value;
            else if (name == "mirror_level_cooled") mirror_level[1][index] = value;
            else if (name == "offset_ambient") offset[0][index] = value;
            else if (name == "offset_cooled") offset[1][index] = value;
            else if (name == "square_ambient") square[0][index] = value;
            else if (name == "square_cooled") square[1][index] = value;
            else if (name == "mobility_ambient") mobility[0][index] = value;
            else if (name == "mobility_cooled") mobility[1][index] = value;
            else if (name == "moderate_ambient") moderate[0][index] = value;
            else if (name == "moderate_cooled") moderate[1][index] = value;
            else if (name == "drain_ambient") drain[0][index] = value;
            else if (name == "drain_cooled") drain[1][index] = value;
            else if (name == "drain_square_ambient") drain_square[0] = value;
            else if (name == "drain_square_cooled") drain_square[1] = value;
            else if (name == "tail_ambient") tail[0][index] = value;
            else if (name == "tail_cooled") tail[1][index] = value;
            else if (name == "tail_slope_ambient") tail_slope[0][index] = value;
            else if (name == "tail_slope_cooled") tail_slope[1][index] = value;
            else if (name == "tail_root_ambient") tail_root[0][index] = value;
            else if (name == "tail_root_cooled") tail_root[1][index] = value;
            else if (name == "tail_supply_ambient") tail_supply[0][index] = value;
            else if (name == "tail_supply_cooled") tail_supply[1][index] = value;
            else if (name == "settle") settle[index] = value;
            else if (name == "range_step") range_step = value;
            else if (name == "noise") noise_density[index] = value;
            else $fatal(1, "logbir_model: unknown parameter %s", name);
        end
        $fclose(file);

        // Count what the equations need
        expected = 1 + 3 + 1 + 10 * COEFFICIENTS + 1 + 5 + 2 * 11 * COEFFICIENTS + 2 + 2 + 1 + 2;
        if (loaded != expected)
            $fatal(1, "logbir_model: %s holds %0d values, the model needs %0d", path, loaded, expected);
    endtask

    // Temperature scales
    function automatic real thermal_voltage(input real celsius);
        return BOLTZMANN * (celsius + ZERO_CELSIUS) / CHARGE;
    endfunction

    function automatic real scaled(input real celsius);
        return (celsius - 27.0) / 100.0;
    endfunction

    function automatic real cubic(input real c0, input real c1, input real c2, input real c3, input real x);
        return c0 + x * (c1 + x * (c2 + x * c3));
    endfunction

    // Diode law at D2's bias, whose current follows the bias
    function automatic real diode_voltage(input real celsius, input real supply);
        real ratio_kelvin;
        ratio_kelvin = (celsius + ZERO_CELSIUS) / REFERENCE_KELVIN;
        return diode[0] * (1.0 - ratio_kelvin) + diode[1] * ratio_kelvin
               - diode[2] * thermal_voltage(celsius) * $ln(ratio_kelvin)
               + thermal_voltage(celsius) * cubic(diode_current[0], diode_current[1], diode_current[2], diode_current[3],
                                                  $ln(ratio_kelvin))
               + diode_supply * (supply - corner_vdd);
    endfunction

    // VD1 - VD2 = UT ln(current density ratio)
    function automatic real diode_difference(input real celsius);
        return thermal_voltage(celsius) * cubic(ratio[0], ratio[1], ratio[2], ratio[3], scaled(celsius));
    endfunction

    // EKV interpolation between weak and strong inversion, and its inverse
    function automatic real inversion(input real v);
        real half;
        half = $ln(1.0 + $exp(v / 2.0));
        return half * half;
    endfunction

    function automatic real pinch(input real level);
        return 2.0 * $ln($exp($sqrt(level)) - 1.0);
    endfunction

    // M4's current I4 = I_T / (1 + r), with the M3/M4 split r = I3/I4 in weak to moderate
    // inversion and M4 = W4 + strength x trim units. I_T follows the bias law and the input tail's
    // drain cs34, which sits UT v4 below M4's pinch-off voltage, so r and I_T are solved together.
    function automatic real input_pair(input real celsius, input real supply, input int code);
        real t, ut, delta, slope, specific, width3, width4, bias_current, split, total, level4, v4;
        t = scaled(celsius);
        ut = thermal_voltage(celsius);
        delta = supply - corner_vdd;
        slope = cubic(pair_slope[0], pair_slope[1], pair_slope[2], pair_slope[3], t);
        specific = $exp(cubic(pair_current[0], pair_current[1], pair_current[2], pair_current[3], t));
        width3 = width[0] * (1.0 + cubic(pair_supply[0], pair_supply[1], pair_supply[2], pair_supply[3], t) * delta);
        width4 = width[1] + cubic(trim_strength[0], trim_strength[1], trim_strength[2], trim_strength[3], t)
                            * (1.0 + cubic(trim_supply[0], trim_supply[1], trim_supply[2], trim_supply[3], t) * delta)
                            * width[2] * (31 - code);
        bias_current = $exp(cubic(bias[0], bias[1], bias[2], bias[3], $ln((celsius + ZERO_CELSIUS) / REFERENCE_KELVIN))
                            + bias_supply * delta);
        split = width3 / width4;
        total = bias_current;
        for (int iteration = 0; iteration < 60; iteration++) begin
            level4 = total / (1.0 + split) / (specific * width4);
            v4 = pinch(level4);
            split = width3 * inversion(v4 + (diode_difference(celsius) + pair_offset) / (slope * ut)) / (width4 * level4);
            total = bias_current * $exp(cubic(bias_drain[0], bias_drain[1], bias_drain[2], bias_drain[3], t) * ut * v4
                                        + cubic(bias_drain_square[0], bias_drain_square[1], bias_drain_square[2],
                                                bias_drain_square[3], t) * ut * v4 * ut * v4);
        end
        return total / (1.0 + split);
    endfunction

    // Output pair M1/M2 with the G mirror setting I2 = G I4, G moving with I4, and the output tail
    // the sum
    function automatic real output_difference(input real celsius, input real supply, input logic range_cool,
                                              input int code);
        real t, delta, current4, gain, second, first, density1, density2, tail_current;
        int k;
        k = range_cool ? 1 : 0;
        t = scaled(celsius);
        delta = supply - corner_vdd;
        current4 = input_pair(celsius, supply, code);
        gain = cubic(mirror[k][0], mirror[k][1], mirror[k][2], mirror[k][3], t)
               + cubic(mirror_level[k][0], mirror_level[k][1], mirror_level[k][2], mirror_level[k][3], t)
                 * $ln(MICRO * current4);
        second = gain * current4;
        density2 = MICRO * second / width[4];
        tail_current = cubic(tail[k][0], tail[k][1], tail[k][2], tail[k][3], t)
                       + cubic(tail_slope[k][0], tail_slope[k][1], tail_slope[k][2], tail_slope[k][3], t) * $ln(density2)
                       + cubic(tail_root[k][0], tail_root[k][1], tail_root[k][2], tail_root[k][3], t) * $sqrt(density2)
                       + cubic(tail_supply[k][0], tail_supply[k][1], tail_supply[k][2], tail_supply[k][3], t) * delta;
        first = tail_current - second;
        density1 = MICRO * first / width[3];
        // Square law, mobility reduction and the moderate-inversion tail of M1 against M2, and M1's
        // drain on the supply
        return cubic(offset[k][0], offset[k][1], offset[k][2], offset[k][3], t)
               + cubic(square[k][0], square[k][1], square[k][2], square[k][3], t) * ($sqrt(density1) - $sqrt(density2))
               + cubic(mobility[k][0], mobility[k][1], mobility[k][2], mobility[k][3], t) * (density1 - density2)
               + cubic(moderate[k][0], moderate[k][1], moderate[k][2], moderate[k][3], t) * $ln(density1 / density2)
               + cubic(drain[k][0], drain[k][1], drain[k][2], drain[k][3], t) * delta + drain_square[k] * delta * delta;
    endfunction

    // Settled Vref
    function automatic real static_vref(input real celsius, input real supply, input logic range_cool, input int code);
        return diode_voltage(celsius, supply) + output_difference(celsius, supply, range_cool, code) + output_offset;
    endfunction

    // Noise: white plus flicker from first-order sections spaced half a decade apart
    real section [0:SECTIONS-1];
    int seed;

    function automatic real gaussian();
        real u1, u2;
        u1 = (($random(seed) & 32'h7fffffff) + 1.0) / 2147483649.0;
        u2 = ($random(seed) & 32'h7fffffff) / 2147483648.0;
        return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * PI * u2);
    endfunction

    function automatic real noise_sample();
        real step, total, corner, pole, spectral, deviation;
        step = NOISE_STEPS * STEP_NS * 1e-9;
        total = $sqrt(noise_density[0] / (2.0 * step)) * gaussian();
        for (int k = 0; k < SECTIONS; k++) begin
            // A section of corner fc and level A holds A fc pi / 2 of variance, and sections
            // spaced by a ratio of sqrt(10) sum to K / f when A = K ln(sqrt(10)) 2 / (pi fc)
            corner = 10.0 ** (k / 2.0);
            pole = $exp(-2.0 * PI * corner * step);
            spectral = noise_density[1] * $ln($sqrt(10.0)) * 2.0 / (PI * corner);
            deviation = $sqrt(spectral * corner * PI / 2.0);
            section[k] = pole * section[k] + $sqrt(1.0 - pole * pole) * deviation * gaussian();
            total += section[k];
        end
        return total;
    endfunction

    // Dynamics
    real settled_vref, target, time_constant, changed_at, powered_at, noise_now;
    real evaluated_temperature, evaluated_vdd;
    int steps;
    logic evaluated_cool;
    logic [4:0] evaluated_trim;
    logic powered, last_cool;
    logic [4:0] last_trim;

    initial begin
        load();
        seed = SEED;
        pair_offset = 0.0;
        output_offset = 0.0;
        for (int k = 0; k < SECTIONS; k++) section[k] = 0.0;
        vref = 0.0;
        valid = 1'b0;
        powered = 1'b0;
        changed_at = 0.0;
        powered_at = 0.0;
        evaluated_temperature = -1e9;
        evaluated_vdd = -1e9;
        evaluated_cool = 1'bx;
        noise_now = 0.0;
        steps = 0;
        forever begin
            #(STEP_NS);
            if (NOISE && steps % NOISE_STEPS == 0) noise_now = noise_sample();
            steps += 1;
            if (vdd < SUPPLY_GOOD) begin
                powered = 1'b0;
                valid = 1'b0;
                vref = 0.0;
            end else begin
                // Solve the equations again only when an input has moved
                if (temperature != evaluated_temperature || vdd != evaluated_vdd || cool !== evaluated_cool
                    || trim !== evaluated_trim) begin
                    target = static_vref(temperature, vdd, cool, trim);
                    evaluated_temperature = temperature;
                    evaluated_vdd = vdd;
                    evaluated_cool = cool;
                    evaluated_trim = trim;
                end
                if (!powered) begin
                    // Power-up: rise from zero to within the band at the power-up settling time
                    powered = 1'b1;
                    powered_at = $realtime;
                    changed_at = $realtime;
                    settled_vref = 0.0;
                    time_constant = settle[0] * 1e3 / $ln(1.0 / SETTLE_BAND);
                    last_cool = cool;
                    last_trim = trim;
                end else if (cool !== last_cool || trim !== last_trim) begin
                    // Range or code change: move with the range-step settling time
                    changed_at = $realtime;
                    time_constant = settle[1] * 1e3 / (range_step > SETTLE_BAND * target * $exp(1.0)
                                                        ? $ln(range_step / (SETTLE_BAND * target)) : 1.0);
                    last_cool = cool;
                    last_trim = trim;
                end
                settled_vref = target + (settled_vref - target) * $exp(-STEP_NS / time_constant);
                vref = settled_vref + noise_now;
                valid = ($realtime - powered_at >= settle[0] * 1e3)
                        && ($realtime - changed_at >= (changed_at == powered_at ? 0.0 : settle[1] * 1e3));
            end
        end
    end
endmodule
