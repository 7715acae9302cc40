// Calibration bench around the core's model
`timescale 1ns / 1ps

// Runs the calibration logic against the real-number model of one corner, given by
// +model_parameters=FILE and named by +corner=NAME, in the band given by +band=N, the
// corner's calibration band. +special_cases adds the stuck
// comparators, the unreachable threshold, enable falling and reset during a search.
module klovco_logic_tb;

    localparam real CLOCK_PERIOD = 10.0;
    localparam int  DONE_EDGE    = 23;
    localparam int  TIMEOUT      = 40;

    // Calibration window of the specification
    localparam real WINDOW_TIME = 400.0;
    localparam real SWING_LOW   = 0.4;
    localparam real SWING_HIGH  = 0.8;

    // Comparator's 3-sigma offset, volts of vthr
    localparam real OFFSET = 0.020;

    // Latch output changes this long after the strobe, ns
    localparam real LATCH_DELAY = 0.3;

    // Tank held at rest below this swing, V
    localparam real REST_SWING = 0.01;

    // Control voltage
    localparam real VCTRL = 0.6;

    typedef enum {LATCH, STUCK_HIGH, STUCK_LOW} comparator_t;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       en = 1'b0;
    logic       cmp = 1'b0;
    logic [4:0] tail_code;
    logic       done, fail;
    real        vctrl = VCTRL;
    real        vdd = 1.2;
    logic [2:0] band;
    real        frequency, swing;

    comparator_t comparator = LATCH;
    real         threshold_shift = 0.0;
    real         threshold_swing = 0.0;
    real         threshold_slope = 0.0;
    string       corner = "unnamed";

    int  checks = 0;
    int  failures = 0;
    int  unknowns = 0;
    int  done_edge = 0;
    real enable_time = 0.0;
    real done_time = 0.0;

    klovco_cal dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .en       (en),
        .cmp      (cmp),
        .tail_code(tail_code),
        .done     (done),
        .fail     (fail)
    );

    klovco_model core (
        .vctrl    (vctrl),
        .band     (band),
        .tail_code(tail_code),
        .vdd      (vdd),
        .frequency(frequency),
        .swing    (swing)
    );

    always #(CLOCK_PERIOD / 2) clk = ~clk;

    // Detector threshold in swing at the present shift of vthr
    function automatic real threshold();
        return threshold_swing + threshold_slope * threshold_shift;
    endfunction

    // Model the clocked comparator
    always @(posedge clk) begin
        logic decision;
        case (comparator)
            STUCK_HIGH: decision = 1'b1;
            STUCK_LOW:  decision = 1'b0;
            default:    decision = swing > threshold();
        endcase
        cmp <= #(LATCH_DELAY) decision;
    end

    // Watch for unknown outputs
    // Reduce with ^ rather than $isunknown, which Icarus 13 returns as 1 for a concatenation of known bits
    always @(posedge clk) begin
        if (rst_n === 1'b1 && ^{tail_code, done, fail} === 1'bx) begin
            unknowns++;
            $display("  unknown output at %0t: code %b done %b fail %b",
                     $realtime, tail_code, done, fail);
        end
    end

    // Read the detector's lines, which the model skips, after any "#" lines
    task automatic load_detector(input string path);
        int    file;
        string line, name;
        real   value;
        logic  have_swing, have_slope;

        have_swing = 1'b0;
        have_slope = 1'b0;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "klovco_logic_tb: can't open %s", path);
        while ($fgets(line, file)) begin
            if (line.len() < 2 || line.substr(0, 0) == "#") continue;
            if ($sscanf(line, "%s %f", name, value) != 2)
                $fatal(1, "klovco_logic_tb: %s: can't read %s", path, line);
            if (name == "detector_threshold_swing") begin
                threshold_swing = value;
                have_swing = 1'b1;
            end else if (name == "detector_threshold_slope") begin
                threshold_slope = value;
                have_slope = 1'b1;
            end else if (name == "fitted_supply") begin
                vdd = value;
            end
        end
        $fclose(file);
        if (!have_swing || !have_slope)
            $fatal(1, "klovco_logic_tb: %s lacks the detector's threshold lines", path);
    endtask

    task automatic check(string what, logic condition);
        checks++;
        if (condition !== 1'b1) begin
            failures++;
            $display("  FAIL %s %s: code %0d done %b fail %b swing %.3f V",
                     corner, what, tail_code, done, fail, swing);
        end
    endtask

    // Least code whose settled swing clears the threshold, 32 if none
    function automatic int trip_code();
        for (int code = 1; code < 32; code++)
            if (core.steady_swing(5'(code), vdd) > threshold()) return code;
        return 32;
    endfunction

    // Hold reset until the tank has stopped, then release it
    task automatic rest(string what);
        @(negedge clk);
        en    = 1'b0;
        rst_n = 1'b0;
        repeat (3) @(negedge clk);
        check({what, ": tank at rest"}, swing < REST_SWING);
        rst_n = 1'b1;
        repeat (2) @(negedge clk);
    endtask

    // Raise enable away from a clock edge and count edges until done rises
    task automatic calibrate(int en_high_cycles);
        logic was_done;

        @(negedge clk);
        en          = 1'b1;
        enable_time = $realtime;
        was_done    = done;
        done_edge   = 0;
        done_time   = 0.0;
        for (int k = 1; k <= TIMEOUT; k++) begin
            @(posedge clk);
            #(LATCH_DELAY);
            if (done && !was_done) begin
                done_edge = k;
                done_time = $realtime - LATCH_DELAY - enable_time;
                break;
            end
            was_done = done;
            @(negedge clk);
            if (k == en_high_cycles)
                en = 1'b0;
        end
    endtask

    // Wait for the window's end after enable, taking the least swing on the way
    task automatic wait_window(output real least);
        least = swing;
        while ($realtime < enable_time + WINDOW_TIME) begin
            #(1.0);
            if (swing < least) least = swing;
        end
    endtask

    task automatic expect_end(string what, int expected_code, logic expected_fail);
        check({what, ": done"}, done === 1'b1);
        check({what, ": done at edge 23"}, done_edge == DONE_EDGE);
        check({what, ": code"}, tail_code === 5'(expected_code));
        check({what, ": fail"}, fail === expected_fail);
    endtask

    // Calibrate from rest and hold the window to the swing at its end
    task automatic window_case(string what, real shift, int en_high_cycles, output int code);
        int  trip;
        real least;

        rest(what);
        comparator      = LATCH;
        threshold_shift = shift;
        trip            = trip_code();
        calibrate(en_high_cycles);
        check({what, ": done"}, done === 1'b1);
        check({what, ": done within 400 ns"}, done_edge != 0 && done_time <= WINDOW_TIME);
        check({what, ": done at edge 23"}, done_edge == DONE_EDGE);
        check({what, ": fail low"}, fail === 1'b0);
        wait_window(least);
        check({what, ": least swing after done in window"}, least >= SWING_LOW && least <= SWING_HIGH);
        check({what, ": swing in window at 400 ns"}, swing >= SWING_LOW && swing <= SWING_HIGH);
        code = tail_code;
        $display("%s %s: threshold %.3f V, settled trip code %0d, code %0d, done at edge %0d (%.1f ns), fail %b, least swing after done %.3f V, swing %.3f V at 400 ns",
                 corner, what, threshold(), trip, tail_code, done_edge, done_time, fail, least, swing);
    endtask

    // Run to the end with a given comparator and threshold
    task automatic end_case(string what, comparator_t kind, real shift, int expected_code,
                            logic expected_fail);
        rest(what);
        comparator      = kind;
        threshold_shift = shift;
        calibrate(0);
        expect_end(what, expected_code, expected_fail);
        $display("%s %s: code %0d, done at edge %0d, fail %b",
                 corner, what, tail_code, done_edge, fail);
    endtask

    initial begin
        string path;
        int    code, nominal_code, again_code, band_number;

        $timeformat(-9, 1, " ns", 0);
        if (!$value$plusargs("model_parameters=%s", path))
            $fatal(1, "klovco_logic_tb: give the corner's parameters as +model_parameters=FILE");
        void'($value$plusargs("corner=%s", corner));
        if (!$value$plusargs("band=%d", band_number) || band_number < 0 || band_number > 7)
            $fatal(1, "klovco_logic_tb: give the corner's calibration band as +band=N, 0 to 7");
        band = 3'(band_number);
        load_detector(path);
        $display("%s: parameters %s, band %0d, threshold %.3f V at nominal vthr, %.2f V of swing per V, supply %.2f V",
                 corner, path, band, threshold_swing, threshold_slope, vdd);

        // Clear the logic before the first clock edge
        #1 rst_n = 1'b0;
        #1;
        check("reset before any clock", {tail_code, done, fail} === 7'b0);

        // Calibrate with the comparator offset both ways
        window_case("shift -20 mV", -OFFSET, 0, code);
        window_case("shift 0 mV", 0.0, 0, nominal_code);
        window_case("shift +20 mV", OFFSET, 0, code);

        if ($test$plusargs("special_cases")) begin
            // Check stuck comparators and a threshold that no code clears
            end_case("comparator stuck high", STUCK_HIGH, 0.0, 2, 1'b1);
            end_case("comparator stuck low", STUCK_LOW, 0.0, 31, 1'b1);
            end_case("nothing clears at code 31", LATCH,
                     (core.steady_swing(5'd31, vdd) + 0.1 - threshold_swing) / threshold_slope,
                     31, 1'b1);

            // Drop enable during a search
            window_case("enable falls during search", 0.0, 8, code);
            check("enable falls during search: nominal code", code == nominal_code);

            // Hold the result with enable low
            repeat (20) @(negedge clk);
            check("enable low keeps done", done === 1'b1);
            check("enable low keeps code", tail_code === 5'(code));
            check("enable low keeps fail", fail === 1'b0);
            check("enable low keeps the swing", swing >= SWING_LOW && swing <= SWING_HIGH);
            $display("%s enable low: code %0d, swing %.3f V after 20 cycles", corner, tail_code, swing);

            // Reset during a search, then calibrate again
            rest("reset during search");
            threshold_shift = 0.0;
            @(negedge clk);
            en = 1'b1;
            repeat (12) @(negedge clk);
            #2.5 rst_n = 1'b0;
            #0.1;
            check("reset during search: outputs clear", {tail_code, done, fail} === 7'b0);
            en = 1'b0;
            repeat (3) @(negedge clk);
            check("reset during search: tank stops", swing < REST_SWING);
            $display("%s reset during search: code %0d, done %b, fail %b, swing %.4f V",
                     corner, tail_code, done, fail, swing);
            window_case("after reset during search", 0.0, 0, again_code);
            check("after reset during search: nominal code", again_code == nominal_code);
        end

        check("no unknown output after reset", unknowns == 0);
        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish;
    end

endmodule
