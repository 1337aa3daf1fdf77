// Macro logic

module signalgain_logic (
    input  logic       CLK,
    input  logic       EN,
    input  logic       AGC,
    input  logic       HOLD,
    input  logic       HIGH,
    input  logic       LOW,
    output logic       FAST,
    output logic       READY,
    output logic [7:0] GAIN,
    output logic       CLEAR,
    output logic       LOOP
);

    wake_seq sequencer (
        .CLK  (CLK),
        .EN   (EN),
        .FAST (FAST),
        .READY(READY)
    );

    agc_ctrl controller (
        .CLK  (CLK),
        .EN   (EN),
        .READY(READY),
        .AGC  (AGC),
        .HOLD (HOLD),
        .HIGH (HIGH),
        .LOW  (LOW),
        .GAIN (GAIN),
        .CLEAR(CLEAR),
        .LOOP (LOOP)
    );

endmodule
