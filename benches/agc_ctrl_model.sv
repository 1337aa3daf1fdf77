// Gain-control loop controller reference model

`timescale 1ns / 1ps

module agc_ctrl_model #(
    parameter int WINDOW = 0,
    parameter int ATTACK_BOOSTS = 0,
    parameter int DECAY_WINDOWS = 0
) (
    input  logic       CLK,
    input  logic       EN,
    input  logic       READY,
    input  logic       AGC,
    input  logic       HOLD,
    input  logic       HIGH,
    input  logic       LOW,
    output logic [7:0] GAIN,
    output logic       CLEAR,
    output logic       LOOP
);

    logic   mode;
    logic   hold_seen;
    logic   high_seen;
    logic   low_seen;
    logic   step_due;
    integer code;
    integer cycle;
    integer quiet_windows;
    integer boost;

    // Take the mode as EN rises
    always @(posedge EN) mode = AGC;

    assign LOOP = EN && mode === 1'b1;

    // Run one CLK edge of the loop mode
    always @(posedge CLK or negedge EN) begin
        if (!EN) begin
            code = 0;
            cycle = 0;
            quiet_windows = 0;
            boost = 0;
            hold_seen = 1'b0;
            high_seen = 1'b0;
            low_seen = 1'b0;
            step_due = 1'b0;
        end else if (LOOP) begin
            // Step the code on the flags taken at the edge before
            if (step_due) begin
                if (high_seen) begin
                    code = (code + (1 << boost) > 255) ? 255 : code + (1 << boost);
                    boost = (boost < ATTACK_BOOSTS - 1) ? boost + 1 : boost;
                    quiet_windows = 0;
                end else if (low_seen) begin
                    boost = 0;
                    quiet_windows = 0;
                end else begin
                    boost = 0;
                    quiet_windows++;
                    if (quiet_windows == DECAY_WINDOWS) begin
                        code = (code > 0) ? code - 1 : 0;
                        quiet_windows = 0;
                    end
                end
            end

            // Restart the attack step while READY is low
            if (!READY) boost = 0;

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

    assign GAIN  = code[7:0];
    assign CLEAR = cycle < 2;

endmodule
