// Tail-code calibration
`timescale 1ns / 1ps

module klovco_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       cmp,
    output logic [4:0] tail_code,
    output logic       done,
    output logic       fail
);

    // The first trial code also waits for the oscillator to start
    localparam logic [2:0] SETTLE_CYCLES  = 3'd2;
    localparam logic [2:0] STARTUP_CYCLES = 3'd3;

    // Hold the final code as long as a trial's before done, so the swing has settled at done
    localparam logic [2:0] FINAL_CYCLES = SETTLE_CYCLES;

    typedef enum logic [1:0] {
        IDLE   = 2'd0,
        SEARCH = 2'd1,
        FINAL  = 2'd2
    } state_t;

    state_t     state, state_next;
    logic [4:0] trial_bit, trial_bit_next;
    logic [2:0] wait_count, wait_count_next;
    logic [4:0] tail_code_next;
    logic [4:0] largest_failing;
    logic       done_next, fail_next;
    logic       failed, failed_next;
    logic       en_meta, en_sync, en_last;
    logic       start;

    // Synchronise enable and find its rising edge
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en_meta <= 1'b0;
            en_sync <= 1'b0;
            en_last <= 1'b0;
        end else begin
            en_meta <= en;
            en_sync <= en_meta;
            en_last <= en_sync;
        end
    end

    assign start = en_sync && !en_last;

    // Step the search
    // cmp is not synchronised: the comparator's latch changes just after a
    // rising clk edge and holds until the next one, so it is sampled here
    // one cycle after the strobe that made it.
    always_comb begin
        state_next      = state;
        trial_bit_next  = trial_bit;
        wait_count_next = wait_count;
        tail_code_next  = tail_code;
        largest_failing = tail_code;
        done_next       = done;
        fail_next       = fail;
        failed_next     = failed;

        case (state)
            IDLE: begin
                if (start) begin
                    state_next      = SEARCH;
                    trial_bit_next  = 5'b10000;
                    wait_count_next = STARTUP_CYCLES + SETTLE_CYCLES;
                    tail_code_next  = 5'b10000;
                    done_next       = 1'b0;
                    fail_next       = 1'b0;
                    failed_next     = 1'b0;
                end
            end

            SEARCH: begin
                if (wait_count != 3'd0) begin
                    wait_count_next = wait_count - 3'd1;
                end else begin
                    // Drop the trial bit when its swing already clears
                    largest_failing = cmp ? tail_code & ~trial_bit : tail_code;

                    // Try the next bit, or after bit 0 set the final code and let it settle
                    if (trial_bit == 5'b00001) begin
                        // Add two codes to the largest failing code, saturating at 31
                        tail_code_next  = (largest_failing > 5'd29) ? 5'd31 : largest_failing + 5'd2;
                        failed_next     = (largest_failing == 5'd31) || (largest_failing == 5'd0);
                        wait_count_next = FINAL_CYCLES - 3'd1;
                        state_next      = FINAL;
                    end else begin
                        trial_bit_next  = trial_bit >> 1;
                        wait_count_next = SETTLE_CYCLES;
                        tail_code_next  = largest_failing | (trial_bit >> 1);
                    end
                end
            end

            FINAL: begin
                // Raise done and fail once the final code has settled
                if (wait_count != 3'd0) begin
                    wait_count_next = wait_count - 3'd1;
                end else begin
                    done_next  = 1'b1;
                    fail_next  = failed;
                    state_next = IDLE;
                end
            end

            default: begin
                state_next = IDLE;
            end
        endcase
    end

    // Register state and outputs
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= IDLE;
            trial_bit  <= 5'b00000;
            wait_count <= 3'd0;
            tail_code  <= 5'd0;
            done       <= 1'b0;
            fail       <= 1'b0;
            failed     <= 1'b0;
        end else begin
            state      <= state_next;
            trial_bit  <= trial_bit_next;
            wait_count <= wait_count_next;
            tail_code  <= tail_code_next;
            done       <= done_next;
            fail       <= fail_next;
            failed     <= failed_next;
        end
    end

endmodule
