// Wake-up sequencer reference model

`timescale 1ns / 1ps

module wake_seq_model #(
    parameter int RELEASE_EDGE = 17
) (
    input  logic CLK,
    input  logic EN,
    output logic FAST,
    output logic READY
);

    integer edges;

    // Count rising CLK edges since EN rose
    always @(posedge CLK or negedge EN) begin
        if (!EN)
            edges <= 0;
        else if (edges < RELEASE_EDGE)
            edges <= edges + 1;
    end

    // Release on the last counted edge and hold
    assign READY = EN && edges == RELEASE_EDGE;
    assign FAST  = !READY;

endmodule
