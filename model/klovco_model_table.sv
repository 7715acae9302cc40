// Steady model figures at listed points
`timescale 1ns / 1ps

// Read lines "vctrl band code vdd" from +points=FILE and print
// "point N frequency_hz F swing_v S" for each, at the parameters of +model_parameters=FILE.
module klovco_model_table;

    real        vctrl, vdd, frequency, swing;
    logic [2:0] band;
    logic [4:0] tail_code;

    klovco_model model (
        .vctrl    (vctrl),
        .band     (band),
        .tail_code(tail_code),
        .vdd      (vdd),
        .frequency(frequency),
        .swing    (swing)
    );

    initial begin
        string path, line;
        int    file, count, band_value, code_value;
        real   control, supply;

        if (!$value$plusargs("points=%s", path)) $fatal(1, "klovco_model_table: no +points=FILE");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "klovco_model_table: can't open %s", path);

        // Let the model read its parameters first
        #0;
        if (!model.loaded) $fatal(1, "klovco_model_table: no +model_parameters=FILE");
        count = 0;
        while ($fgets(line, file)) begin
            if (line.len() < 2 || line.substr(0, 0) == "#") continue;
            if ($sscanf(line, "%f %d %d %f", control, band_value, code_value, supply) != 4)
                $fatal(1, "klovco_model_table: %s: can't read %s", path, line);
            $display("point %0d frequency_hz %.9e swing_v %.6f", count,
                     model.steady_frequency(control, band_value, code_value, supply),
                     model.steady_swing(code_value, supply));
            count++;
        end
        $fclose(file);
        $display("points %0d", count);
        $finish;
    end

endmodule
