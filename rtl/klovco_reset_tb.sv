// Calibration logic reset test
`timescale 1ns / 1ps

// Counts the clock edges after the first reset at which tail_code, done or fail is
// unknown. Enable and cmp are unknown while reset is low, which the logic must
// tolerate: its enable synchroniser is held in reset, and IDLE never reads cmp.
module klovco_reset_tb;

    localparam real CLOCK_PERIOD = 10.0;
    localparam real LATCH_DELAY  = 0.3;
    localparam int  TRIP_CODE    = 10;
    localparam int  SEARCH       = 25;

    logic       clk = 1'b0;
    logic       rst_n = 1'bx;
    logic       en = 1'bx;
    logic       cmp = 1'bx;
    logic       cmp_known = 1'b0;
    logic       watching = 1'b0;
    logic [4:0] tail_code;
    logic       done, fail;

    int unknowns = 0;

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

    // Model the comparator once its output is known
    always @(posedge clk)
        if (cmp_known)
            cmp <= #(LATCH_DELAY) (tail_code >= TRIP_CODE);

    // Reduce with ^ rather than $isunknown, which Icarus 13 returns as 1 for a concatenation of known bits
    task automatic look(string when);
        if (^{tail_code, done, fail} === 1'bx) begin
            unknowns++;
            $display("  unknown output %s at %0t: code %b done %b fail %b",
                     when, $realtime, tail_code, done, fail);
        end
    endtask

    // Look at the outputs after every clock edge
    always @(clk)
        if (watching) begin
            #(LATCH_DELAY);
            look("after a clock edge");
        end

    // Assert reset between clock edges with enable and cmp unknown
    task automatic reset_unknown_inputs(int cycles);
        #2.5 rst_n = 1'b0;
        #0.1 look("at reset");
        en        = 1'bx;
        cmp_known = 1'b0;
        cmp       = 1'bx;
        repeat (cycles) @(negedge clk);
    endtask

    // Release reset with enable known and cmp still unknown
    task automatic release_reset(logic enable);
        en    = enable;
        rst_n = 1'b1;
        repeat (5) @(negedge clk);
        cmp_known = 1'b1;
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);

        // Power up with every input unknown, then reset before the first clock edge
        $display("reset test: power-up reset before any clock edge");
        #1 rst_n = 1'b0;
        #0.1 look("at power-up reset");
        watching = 1'b1;
        repeat (3) @(negedge clk);
        release_reset(1'b0);

        // Calibrate after reset
        $display("reset test: calibration after reset");
        en = 1'b1;
        repeat (SEARCH) @(negedge clk);
        $display("reset test: code %0d, done %b, fail %b", tail_code, done, fail);

        // Reset during a search
        $display("reset test: reset during a search");
        en = 1'b0;
        repeat (3) @(negedge clk);
        en = 1'b1;
        repeat (12) @(negedge clk);
        reset_unknown_inputs(3);
        release_reset(1'b0);
        en = 1'b1;
        repeat (SEARCH) @(negedge clk);
        $display("reset test: code %0d, done %b, fail %b", tail_code, done, fail);

        // Release reset with enable already high
        $display("reset test: release with enable high");
        @(negedge clk);
        reset_unknown_inputs(3);
        release_reset(1'b1);
        repeat (SEARCH) @(negedge clk);
        $display("reset test: code %0d, done %b, fail %b", tail_code, done, fail);

        // Reset after done
        $display("reset test: reset after done");
        reset_unknown_inputs(3);
        release_reset(1'b0);
        repeat (5) @(negedge clk);

        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
