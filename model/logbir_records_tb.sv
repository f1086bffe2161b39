// LOGBIR records bench
`timescale 1ns / 1ps

// Runs the static model for model/records.py. With +records_mode=codes it writes the trimmed code
// of the die without mismatch and Vref over each range at every code. With +records_mode=dies it reads one die a line (pair_offset and
// output_offset in volts) from +records_dies=FILE and writes each die's untrimmed figures and,
// for each range, the trimmed code, the largest centre slope and the box.
module logbir_records_tb;
    localparam real HALF_WINDOW = 2.0;
    localparam real SLOPE_STEP = 0.5;
    localparam real BOX_STEP = 1.0;
    localparam real MISMATCH_TEMPERATURE = -40.0;
    localparam real MISMATCH_VDD = 1.62;
    localparam int MID_CODE = 16;

    real temperature, vdd, vref;
    logic cool, valid;
    logic [4:0] trim;

    // Hold the supply at zero so that the model never steps; only its static equation is used
    logbir_model #(.NOISE(0)) dut (
        .temperature(temperature), .vdd(vdd), .cool(cool), .trim(trim), .vref(vref), .valid(valid));

    function automatic real centre_of(input logic range_cool);
        return range_cool ? -20.0 : 40.0;
    endfunction

    function automatic real low_of(input logic range_cool);
        return range_cool ? -40.0 : 0.0;
    endfunction

    function automatic real high_of(input logic range_cool);
        return range_cool ? 0.0 : 85.0;
    endfunction

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    // Centre chord slope, the trim search's and the slope mismatch bench's measure
    function automatic real chord(input real supply, input logic range_cool, input int code);
        real centre;
        centre = centre_of(range_cool);
        return (dut.static_vref(centre + HALF_WINDOW, supply, range_cool, code)
                - dut.static_vref(centre - HALF_WINDOW, supply, range_cool, code)) / (2.0 * HALF_WINDOW);
    endfunction

    // Centre slope less the range's target
    function automatic real difference(input real supply, input logic range_cool, input int code);
        return chord(supply, range_cool, code) - (range_cool ? 0.0 : 18e-6);
    endfunction

    // Search MSB first, then take the nearer of the two bracketing codes
    function automatic int trim_procedure(input real supply, input logic range_cool);
        int code, trial;
        code = 0;
        for (int bit_index = 4; bit_index >= 0; bit_index--) begin
            trial = code | (1 << bit_index);
            if (difference(supply, range_cool, trial) <= 0.0) code = trial;
        end
        if (code < 31 && magnitude(difference(supply, range_cool, code + 1))
                         < magnitude(difference(supply, range_cool, code)))
            code += 1;
        return code;
    endfunction

    // Largest neighbour slope within the centre window in 0.5 C steps
    function automatic real worst_slope(input real supply, input logic range_cool, input int code);
        real centre, previous, present, worst, slope;
        centre = centre_of(range_cool);
        worst = 0.0;
        previous = dut.static_vref(centre - HALF_WINDOW, supply, range_cool, code);
        for (int step = 1; step <= int'(2.0 * HALF_WINDOW / SLOPE_STEP); step++) begin
            present = dut.static_vref(centre - HALF_WINDOW + step * SLOPE_STEP, supply, range_cool, code);
            slope = (present - previous) / SLOPE_STEP;
            if (magnitude(slope) > magnitude(worst)) worst = slope;
            previous = present;
        end
        return worst;
    endfunction

    // Vref max minus min over the range in 1 C steps
    function automatic real box(input real supply, input logic range_cool, input int code);
        real value, least, greatest;
        int count;
        count = int'((high_of(range_cool) - low_of(range_cool)) / BOX_STEP);
        least = 1e9;
        greatest = -1e9;
        for (int step = 0; step <= count; step++) begin
            value = dut.static_vref(low_of(range_cool) + step * BOX_STEP, supply, range_cool, code);
            if (value < least) least = value;
            if (value > greatest) greatest = value;
        end
        return greatest - least;
    endfunction

    int output_file, dies_file, status, die, code, count;
    string mode, output_path, dies_path;
    real supply, pair, shift, value;

    initial begin
        temperature = 27.0;
        vdd = 0.0;
        cool = 1'b0;
        trim = 5'd16;
        #1;
        supply = dut.corner_vdd;
        if (!$value$plusargs("records_mode=%s", mode)) $fatal(1, "records bench: no +records_mode");
        if (!$value$plusargs("records_output=%s", output_path)) $fatal(1, "records bench: no +records_output");
        output_file = $fopen(output_path, "w");
        if (output_file == 0) $fatal(1, "records bench: cannot open %s", output_path);
        $fdisplay(output_file, "corner_vdd %.4f", supply);

        if (mode == "codes") begin
            // Write every code of both ranges in 1 C steps
            $display("records bench: every code of both ranges at %.3f V", supply);
            for (int range_index = 0; range_index < 2; range_index++) begin
                $fdisplay(output_file, "nominal %0d %0d", range_index, trim_procedure(supply, range_index[0]));
                count = int'((high_of(range_index[0]) - low_of(range_index[0])) / BOX_STEP);
                for (code = 0; code < 32; code++)
                    for (int step = 0; step <= count; step++) begin
                        value = dut.static_vref(low_of(range_index[0]) + step * BOX_STEP, supply, range_index[0], code);
                        $fdisplay(output_file, "vref %0d %0d %.1f %.9f", range_index, code,
                                  low_of(range_index[0]) + step * BOX_STEP, value);
                    end
            end
        end else if (mode == "dies") begin
            // Trim each die in both ranges
            if (!$value$plusargs("records_dies=%s", dies_path)) $fatal(1, "records bench: no +records_dies");
            dies_file = $fopen(dies_path, "r");
            if (dies_file == 0) $fatal(1, "records bench: cannot open %s", dies_path);
            die = 0;
            while (!$feof(dies_file)) begin
                status = $fscanf(dies_file, "%f %f\n", pair, shift);
                if (status != 2) $fatal(1, "records bench: %s line %0d is not 'pair_offset output_offset'", dies_path, die + 1);
                dut.pair_offset = pair;
                dut.output_offset = shift;
                $fdisplay(output_file, "untrimmed %0d %.9e %.9f", die, chord(supply, 1'b0, MID_CODE),
                          dut.static_vref(MISMATCH_TEMPERATURE, MISMATCH_VDD, 1'b1, MID_CODE));
                for (int range_index = 0; range_index < 2; range_index++) begin
                    code = trim_procedure(supply, range_index[0]);
                    $fdisplay(output_file, "trimmed %0d %0d %0d %.9e %.9e %.9e", die, range_index, code,
                              difference(supply, range_index[0], code), worst_slope(supply, range_index[0], code),
                              box(supply, range_index[0], code));
                end
                die += 1;
                if (die % 100 == 0) $display("records bench: %0d dies trimmed", die);
            end
            $fclose(dies_file);
            $fdisplay(output_file, "dies %0d", die);
        end else
            $fatal(1, "records bench: unknown mode %s", mode);

        $fdisplay(output_file, "done");
        $fclose(output_file);
        $display("records bench: wrote %s", output_path);
        $finish;
    end
endmodule
