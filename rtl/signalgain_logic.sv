// Macro logic

module signalgain_logic (
    input  logic       CLK,
    input  logic       EN,
    input  logic       AGC,
    input  logic       HOLD,
    input  logic       HIGH,
    input  logic       LOW,
    output logic       SETTLE,
    output logic       READY,
    output logic [7:0] GAIN,
    output logic       CLEAR,
    output logic       LOOP
);

    logic fast;

    wake_seq sequencer (
        .CLK  (CLK),
        .EN   (EN),
        .FAST (fast),
        .READY(READY)
    );

    agc_ctrl controller (
        .CLK   (CLK),
        .EN    (EN),
        .READY (READY),
        .FAST  (fast),
        .AGC   (AGC),
        .HOLD  (HOLD),
        .HIGH  (HIGH),
        .LOW   (LOW),
        .GAIN  (GAIN),
        .CLEAR (CLEAR),
        .LOOP  (LOOP),
        .SETTLE(SETTLE)
    );

endmodule
