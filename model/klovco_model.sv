// klovco real-number model
`timescale 1ns / 1ps

// Oscillation frequency and differential peak swing of the core against vctrl, band, tail code
// and supply. The parameters are one corner's, fitted by the model bench and read from a file:
// +model_parameters=FILE, or load_parameters(FILE).
module klovco_model (
    input  real        vctrl,
    input  logic [2:0] band,
    input  logic [4:0] tail_code,
    input  real        vdd,
    output real        frequency,
    output real        swing
);

    localparam real PI = 3.14159265358979;
    localparam real BOLTZMANN = 1.380649e-23;
    localparam int  ANGLES = 64;

    // Envelope step, ns
    localparam real STEP = 0.05;

    // Parameters, placeholders until load_parameters reads a corner's file

    // Line, from the tline cell
    real line_impedance = 50.0;
    real line_delay     = 12.1e-12;

    // Tank node capacitance, F
    real fixed_capacitance     = 150e-15;
    real band_capacitance[3]   = '{6e-15, 12e-15, 24e-15};
    real varactor_span         = 40e-15;
    real varactor_middle       = 0.6;
    real varactor_width        = 0.25;
    real current_capacitance   = 0.0;

    // Pair and tail; the tank's resistance and the pair's gm and cubic term are differential
    real unit_current    = 90e-6;
    real tank_resistance = 200.0;
    real pair_knee       = 0.2;
    real pair_cubic      = 5e-3;
    real swing_limit     = 1.2;
    real fitted_supply   = 1.2;
    real temperature     = 25.0;

    real envelope;
    bit  loaded = 1'b0;

    // Read "name value" lines after any "#" lines; an unknown name or a short file stops the run
    // Skip the detector's lines, which the logic bench reads
    task automatic load_parameters(input string path);
        int    file, count;
        string line, name;
        real   value;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "klovco_model: can't open %s", path);
        count = 0;
        while ($fgets(line, file)) begin
            if (line.len() < 2 || line.substr(0, 0) == "#") continue;
            if ($sscanf(line, "%s %f", name, value) != 2)
                $fatal(1, "klovco_model: %s: can't read %s", path, line);
            count++;
            if      (name == "line_impedance")      line_impedance = value;
            else if (name == "line_delay")          line_delay = value;
            else if (name == "fixed_capacitance")   fixed_capacitance = value;
            else if (name == "band0_capacitance")   band_capacitance[0] = value;
            else if (name == "band1_capacitance")   band_capacitance[1] = value;
            else if (name == "band2_capacitance")   band_capacitance[2] = value;
            else if (name == "varactor_span")       varactor_span = value;
            else if (name == "varactor_middle")     varactor_middle = value;
            else if (name == "varactor_width")      varactor_width = value;
            else if (name == "current_capacitance") current_capacitance = value;
            else if (name == "unit_current")        unit_current = value;
            else if (name == "tank_resistance")     tank_resistance = value;
            else if (name == "pair_knee")           pair_knee = value;
            else if (name == "pair_cubic")          pair_cubic = value;
            else if (name == "swing_limit")         swing_limit = value;
            else if (name == "fitted_supply")       fitted_supply = value;
            else if (name == "temperature")         temperature = value;
            else if (name.substr(0, 8) == "detector_") count--;
            else $fatal(1, "klovco_model: %s: unknown parameter %s", path, name);
        end
        $fclose(file);
        if (count != 17) $fatal(1, "klovco_model: %s holds %0d of 17 parameters", path, count);
        loaded = 1'b1;
    endtask

    initial begin
        string path;
        if ($value$plusargs("model_parameters=%s", path)) load_parameters(path);
    end

    // Tail current
    function automatic real tail_current(input logic [4:0] code);
        return unit_current * code;
    endfunction

    // Varactor C against vctrl less the tank voltage, one node
    function automatic real varactor(input real across);
        return varactor_span * (1.0 + $tanh((across - varactor_middle) / varactor_width)) / 2.0;
    endfunction

    // Varactor charge's fundamental over the node's swing: (1/pi) integral of C(vctrl - a cos t) sin^2 t
    function automatic real varactor_large_signal(input real control, input real node_amplitude);
        real sum, angle;
        sum = 0.0;
        for (int step = 0; step < ANGLES; step++) begin
            angle = 2.0 * PI * (step + 0.5) / ANGLES;
            sum += varactor(control - node_amplitude * $cos(angle)) * $sin(angle) ** 2;
        end
        return sum * 2.0 / ANGLES;
    endfunction

    // C0 = fixed load + band steps + varactors + pair's change with current
    function automatic real tank_capacitance(input real control, input logic [2:0] bits,
                                             input logic [4:0] code, input real differential_swing);
        real total;
        total = fixed_capacitance + current_capacitance * tail_current(code)
              + varactor_large_signal(control, differential_swing / 2.0);
        for (int bit_index = 0; bit_index < 3; bit_index++)
            if (bits[bit_index]) total += band_capacitance[bit_index];
        return total;
    endfunction

    // Solve tan(omega l / v) = 1 / (omega C0 Z0) below the line's quarter wave
    function automatic real resonance(input real capacitance);
        real low, high, omega;
        low  = 1e6;
        high = PI / (2.0 * line_delay);
        repeat (50) begin
            omega = (low + high) / 2.0;
            if ($tan(omega * line_delay) > 1.0 / (omega * capacitance * line_impedance))
                high = omega;
            else
                low = omega;
        end
        return (low + high) / 2.0 / (2.0 * PI);
    endfunction

    // Pair's differential current fundamental at swing A: gm A - 3/4 g3 A^3, gm = I / knee
    function automatic real pair_fundamental(input real current, input real differential_swing);
        return current / pair_knee * differential_swing - 0.75 * pair_cubic * differential_swing ** 3;
    endfunction

    // Swing where the pair's fundamental meets the tank's loss: A^2 = 4/3 (I / knee - 1 / R) / g3
    function automatic real free_swing(input logic [4:0] code);
        real excess;
        excess = tail_current(code) / pair_knee - 1.0 / tank_resistance;
        return excess > 0.0 ? $sqrt(4.0 / 3.0 * excess / pair_cubic) : 0.0;
    endfunction

    // Round the swing into the supply's limit, which moves with vdd from the fitted supply
    function automatic real limited(input real free_swing, input real supply);
        real ceiling;
        ceiling = swing_limit + 2.0 * (supply - fitted_supply);
        if (ceiling <= 0.0) return 0.0;
        return free_swing / (1.0 + (free_swing / ceiling) ** 4) ** 0.25;
    endfunction

    // Steady swing and frequency, for fits and tables
    function automatic real steady_swing(input logic [4:0] code, input real supply);
        return limited(free_swing(code), supply);
    endfunction

    function automatic real steady_frequency(input real control, input logic [2:0] bits,
                                             input logic [4:0] code, input real supply);
        return resonance(tank_capacitance(control, bits, code, steady_swing(code, supply)));
    endfunction

    // Differential capacitance seen by the envelope: half of a node's, which is half of dB/domega
    // of C0 and the shorted line
    function automatic real envelope_capacitance(input real capacitance, input real hertz);
        real omega;
        omega = 2.0 * PI * hertz;
        return (capacitance + line_delay / (line_impedance * $sin(omega * line_delay) ** 2)) / 4.0;
    endfunction

    // Step the envelope: dA/dt = a A - b A^3, a = (I / knee - 1 / R) / 2C, b = 3/4 g3 / 2C,
    // held above the tank's thermal noise
    // Step 1 / A^2 by its exact solution, which stays stable at any step and growth rate
    initial envelope = 0.0;

    // Stop rather than run on the placeholder values above
    always #(STEP) begin
        real capacitance, hertz, noise_floor, gain, cubic, inverse_square, seconds;
        if (!loaded)
            $fatal(1, "klovco_model: no parameters; give +model_parameters=FILE or call load_parameters");
        seconds        = STEP * 1e-9;
        capacitance    = tank_capacitance(vctrl, band, tail_code, limited(envelope, vdd));
        hertz          = resonance(capacitance);
        noise_floor    = 2.0 * $sqrt(BOLTZMANN * (temperature + 273.15) / capacitance);
        if (envelope < noise_floor) envelope = noise_floor;
        gain           = (tail_current(tail_code) / pair_knee - 1.0 / tank_resistance)
                       / (2.0 * envelope_capacitance(capacitance, hertz));
        cubic          = 0.75 * pair_cubic / (2.0 * envelope_capacitance(capacitance, hertz));
        inverse_square = 1.0 / envelope ** 2;
        if (gain * seconds > 1e-9 || gain * seconds < -1e-9)
            inverse_square = cubic / gain + (inverse_square - cubic / gain) * $exp(-2.0 * gain * seconds);
        else
            inverse_square = inverse_square + 2.0 * cubic * seconds;
        envelope  = 1.0 / $sqrt(inverse_square);
        if (envelope < noise_floor) envelope = noise_floor;
        swing     = limited(envelope, vdd);
        frequency = hertz;
    end

endmodule
