// Calibration logic testbench, abstract comparator
`timescale 1ns / 1ps

module klovco_cal_tb;

    localparam real CLOCK_PERIOD = 10.0;
    localparam int  DONE_EDGE    = 23;
    localparam int  TIMEOUT      = 40;

    // Trip codes of stuck comparators
    localparam int STUCK_HIGH = 0;
    localparam int STUCK_LOW  = 32;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       en = 1'b0;
    logic       cmp = 1'b0;
    logic [4:0] tail_code;
    logic       done, fail;

    int trip = STUCK_LOW;
    int passed = 0;
    int failed = 0;
    int unknowns = 0;
    int done_edge = 0;
    logic [4:0] history [4];

    klovco_cal dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .en       (en),
        .cmp      (cmp),
        .tail_code(tail_code),
        .done     (done),
        .fail     (fail)
    );

    always #(CLOCK_PERIOD / 2) clk = ~clk;

    // Model the tank, detector and comparator
    // A strobe sees the swing of the code only after that code has been held
    // for two cycles and the tail has been on for five. Before that it gives
    // the wrong answer, so a search that samples early ends on a wrong code.
    function automatic logic clears(logic [4:0] code);
        if (trip == STUCK_HIGH)
            return 1'b1;
        if (trip == STUCK_LOW)
            return 1'b0;
        return code >= trip;
    endfunction

    always @(posedge clk) begin
        logic settled, running, decision;

        running  = tail_code != 0 && history[0] != 0 && history[1] != 0
                   && history[2] != 0 && history[3] != 0;
        settled  = tail_code == history[0];
        decision = !running ? (trip == STUCK_HIGH)
                 : settled  ? clears(tail_code)
                 :            !clears(tail_code);
        history[3] <= history[2];
        history[2] <= history[1];
        history[1] <= history[0];
        history[0] <= tail_code;
        cmp <= #0.3 decision;
    end

    // Watch for unknown outputs
    always @(posedge clk) begin
        if (rst_n === 1'b1 && ^{tail_code, done, fail} === 1'bx) begin
            unknowns++;
            $display("  unknown output at %0t: code %b done %b fail %b",
                     $realtime, tail_code, done, fail);
        end
    end

    task automatic check(string what, logic condition);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            $display("  FAIL %s: code %0d done %b fail %b", what, tail_code, done, fail);
        end
    endtask

    // Raise enable away from a clock edge, then count edges until done rises
    task automatic calibrate(int trip_code, int en_high_cycles);
        logic was_done;

        trip = trip_code;
        @(negedge clk);
        en = 1'b1;
        was_done = done;
        done_edge = 0;
        for (int k = 1; k <= TIMEOUT; k++) begin
            @(negedge clk);
            if (k == en_high_cycles)
                en = 1'b0;
            if (done && !was_done) begin
                done_edge = k;
                break;
            end
            was_done = done;
        end
    endtask

    task automatic expect_result(string what, int expected_code, logic expected_fail);
        check({what, ": done"}, done === 1'b1);
        check({what, ": code"}, tail_code === 5'(expected_code));
        check({what, ": fail"}, fail === expected_fail);
        check({what, ": timing"}, done_edge == DONE_EDGE);
        check({what, ": code held two cycles before done"},
              history[0] === tail_code && history[1] === tail_code);
        $display("%s: code %0d fail %b done at edge %0d", what, tail_code, fail, done_edge);
    endtask

    initial begin
        for (int i = 0; i < 4; i++)
            history[i] = 5'd0;

        // Assert reset before the first clock edge
        $timeformat(-9, 1, " ns", 0);
        $display("reset");
        #1 rst_n = 1'b0;
        #1;
        check("reset before any clock", {tail_code, done, fail} === 7'b0);
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (3) @(negedge clk);
        check("idle after reset", {tail_code, done, fail} === 7'b0);

        // Sweep trip codes
        for (int t = 1; t <= 31; t++) begin
            calibrate(t, 0);
            expect_result($sformatf("trip %0d", t), t < 30 ? t + 1 : 31, t == 1);
            en = 1'b0;
            repeat (3) @(negedge clk);
        end

        // Check stuck comparators
        calibrate(STUCK_HIGH, 0);
        expect_result("stuck high", 2, 1'b1);
        en = 1'b0;
        repeat (3) @(negedge clk);
        calibrate(STUCK_LOW, 0);
        expect_result("stuck low", 31, 1'b1);
        en = 1'b0;
        repeat (3) @(negedge clk);

        // Drop enable during a search
        calibrate(12, 8);
        expect_result("enable falls during search", 13, 1'b0);

        // Hold the result with enable low
        repeat (20) @(negedge clk);
        check("enable low keeps done", done === 1'b1);
        check("enable low keeps code", tail_code === 5'd13);
        check("enable low keeps fail", fail === 1'b0);
        $display("enable low: code %0d after 20 cycles", tail_code);

        // Hold the result with enable high
        calibrate(20, 0);
        trip = 5;
        repeat (40) @(negedge clk);
        check("enable high keeps code", tail_code === 5'd21 && done === 1'b1);
        $display("enable high: code %0d after 40 cycles", tail_code);

        // Restart on a new rising enable
        en = 1'b0;
        repeat (3) @(negedge clk);
        trip = 7;
        @(negedge clk);
        en = 1'b1;
        repeat (4) @(negedge clk);
        check("restart clears done", done === 1'b0 && fail === 1'b0);
        repeat (TIMEOUT) begin
            @(negedge clk);
            if (done) break;
        end
        check("restart finds new code", tail_code === 5'd8 && done === 1'b1);
        $display("restart: code %0d", tail_code);

        // Reset between clock edges
        #2.5 rst_n = 1'b0;
        #0.1;
        check("reset clears code", tail_code === 5'd0);
        check("reset clears done and fail", done === 1'b0 && fail === 1'b0);
        $display("reset: code %0d done %b fail %b", tail_code, done, fail);

        // Reset during a search
        en = 1'b0;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        trip = 9;
        repeat (2) @(negedge clk);
        en = 1'b1;
        repeat (12) @(negedge clk);
        rst_n = 1'b0;
        #0.1;
        check("reset during search", {tail_code, done, fail} === 7'b0);
        $display("reset during search: code %0d done %b fail %b", tail_code, done, fail);
        en = 1'b0;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        repeat (2) @(negedge clk);
        calibrate(9, 0);
        expect_result("after reset during search", 10, 1'b0);

        check("no unknown output after reset", unknowns == 0);
        $display("failures = %0d", failed);
        $display("checks = %0d", passed + failed);
        $finish;
    end

endmodule
