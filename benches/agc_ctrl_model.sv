// Gain-control loop controller reference model

`timescale 1ns / 1ps

module agc_ctrl_model #(
    parameter int WINDOW = 0,
    parameter int CLEAR_CYCLES = 0,
    parameter int MAX_SHIFT = 0,
    parameter int DECAY_WINDOWS = 0,
    parameter int IDLE_WINDOWS = 0,
    parameter int SETTLE_CYCLES = 0,
    parameter int SETTLE_MIN_STEP = 0
) (
    input  logic       CLK,
    input  logic       EN,
    input  logic       READY,
    input  logic       FAST,
    input  logic       AGC,
    input  logic       HOLD,
    input  logic       HIGH,
    input  logic       LOW,
    output logic [7:0] GAIN,
    output logic       CLEAR,
    output logic       LOOP,
    output logic       SETTLE
);

    logic   mode;
    logic   hold_seen;
    logic   high_seen;
    logic   low_seen;
    logic   step_due;
    integer code;
    integer cycle;
    integer quiet_windows;
    integer idle_windows;
    integer shift;
    bit     rising;
    bit     halving;
    bit     growing;
    bit     streak;
    bit     decay;
    bit     pinned;
    bit     settling;
    integer search_ends = 0;

    // Take the mode as EN rises
    always @(posedge EN) mode = AGC;

    assign LOOP = EN && mode === 1'b1;

    // Move the code by a signed step, within 0 to 255, and start the pulse after a large growing move
    task automatic move(input integer step);
        integer target;
        target = code + step;
        if (target > 255) target = 255;
        if (target < 0) target = 0;
        if (growing && (target - code >= SETTLE_MIN_STEP || code - target >= SETTLE_MIN_STEP))
            settling = 1'b1;
        code = target;
    endtask

    // Size the next step from the direction of the last ones
    // A move that continues a run in one direction doubles the step, unless a reversal started a
    // halving search, which halves every step until it is back at one code. A halving move starts no
    // run.
    task automatic size_step(input bit up);
        bit same;
        same = up == rising;
        growing = same && streak && !halving;
        if (growing) shift = (shift < MAX_SHIFT) ? shift + 1 : shift;
        else         shift = (shift > 0) ? shift - 1 : 0;
        streak = same && !halving;
        halving = (halving || !same) && shift != 0;
        rising = up;
    endtask

    // Run one CLK edge of the loop mode
    always @(posedge CLK or negedge EN) begin
        if (!EN) begin
            code = 0;
            cycle = 0;
            quiet_windows = 0;
            idle_windows = 0;
            shift = 0;
            rising = 1'b0;
            halving = 1'b0;
            streak = 1'b0;
            settling = 1'b0;
            hold_seen = 1'b0;
            high_seen = 1'b0;
            low_seen = 1'b0;
            step_due = 1'b0;
        end else if (LOOP) begin
            // Release the pulse on the edge that closes phase SETTLE_CYCLES
            // The release is decoded from the window count, as in the RTL, rather than counted down,
            // because a fall of READY takes the count back to phase 0 and moves the release with it.
            if (cycle == SETTLE_CYCLES % WINDOW) settling = 1'b0;

            // Step the code on the flags taken at the edge before
            if (step_due) begin
                decay = 1'b0;
                if (high_seen || low_seen) begin
                    quiet_windows = 0;
                end else begin
                    quiet_windows++;
                    if (quiet_windows == DECAY_WINDOWS) begin
                        decay = 1'b1;
                        quiet_windows = 0;
                    end
                end

                pinned = code == (high_seen ? 255 : 0);
                if ((high_seen || decay) && !pinned) begin
                    size_step(high_seen);
                    move(high_seen ? 1 << shift : -(1 << shift));
                    idle_windows = 0;
                end else if (low_seen && !high_seen) begin
                    if (idle_windows == IDLE_WINDOWS - 1) begin
                        shift = 0;
                        halving = 1'b0;
                        streak = 1'b0;
                        search_ends++;
                    end else begin
                        idle_windows++;
                    end
                end
            end

            // Take the flags at the end of a window, with HOLD from the edge before
            step_due = READY && cycle == WINDOW - 1 && !hold_seen;
            if (READY && cycle == WINDOW - 1) begin
                high_seen = HIGH;
                low_seen = LOW;
            end

            // Move to the next cycle of the window
            cycle = (READY && cycle < WINDOW - 1) ? cycle + 1 : 0;
            hold_seen = HOLD;
        end
    end

    assign GAIN   = code[7:0];
    assign CLEAR  = cycle < CLEAR_CYCLES;
    assign SETTLE = FAST || settling;

endmodule
