// Gain-control loop controller reference model

`timescale 1ns / 1ps

module agc_ctrl_model #(
    parameter int WINDOW = 0,
    parameter int ATTACK_BOOSTS = 0,
    parameter int ATTACK_RESTART_WINDOWS = 0,
    parameter int DECAY_WINDOWS = 0,
    parameter int DECAY_BOOSTS = 0,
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
    integer missed_windows;
    integer quiet_windows;
    integer boost;
    integer fall;
    integer settle_left;

    // Take the mode as EN rises
    always @(posedge EN) mode = AGC;

    assign LOOP = EN && mode === 1'b1;

    // Move the code by a signed step, within 0 to 255, and start the pulse after a large move
    task automatic move(input integer step);
        integer target;
        target = code + step;
        if (target > 255) target = 255;
        if (target < 0) target = 0;
        if (target - code >= SETTLE_MIN_STEP || code - target >= SETTLE_MIN_STEP)
            settle_left = SETTLE_CYCLES;
        code = target;
    endtask

    // Run one CLK edge of the loop mode
    always @(posedge CLK or negedge EN) begin
        if (!EN) begin
            code = 0;
            cycle = 0;
            missed_windows = 0;
            quiet_windows = 0;
            boost = 0;
            fall = 0;
            settle_left = 0;
            hold_seen = 1'b0;
            high_seen = 1'b0;
            low_seen = 1'b0;
            step_due = 1'b0;
        end else if (LOOP) begin
            // Count the pulse down
            if (settle_left > 0) settle_left--;

            // Step the code on the flags taken at the edge before
            if (step_due) begin
                if (high_seen) begin
                    move(1 << boost);
                    boost = (boost < ATTACK_BOOSTS - 1) ? boost + 1 : boost;
                    missed_windows = 0;
                end else begin
                    missed_windows++;
                    if (missed_windows == ATTACK_RESTART_WINDOWS) begin
                        boost = 0;
                        missed_windows = 0;
                    end
                end

                if (high_seen || low_seen) begin
                    quiet_windows = 0;
                    fall = 0;
                end else begin
                    quiet_windows++;
                    if (quiet_windows == DECAY_WINDOWS) begin
                        move(-(1 << fall));
                        fall = (fall < DECAY_BOOSTS - 1) ? fall + 1 : fall;
                        quiet_windows = 0;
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
    assign CLEAR  = cycle == 0;
    assign SETTLE = FAST || settle_left > 0;

endmodule
