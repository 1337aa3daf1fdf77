// Wake-up sequencer

module wake_seq (
    input  logic CLK,
    input  logic EN,
    output logic FAST,
    output logic READY
);

    logic       gated_clock;
    logic [1:0] sync;
    logic [3:0] count;

    // Gate the clock at the port
    // GATE is low in power-down and after release, so no register toggles then.
    sky130_fd_sc_hd__dlclkp_1 clock_gate (
        .CLK (CLK),
        .GATE(EN & FAST),
        .GCLK(gated_clock)
    );

    // Synchronise the reset release
    always_ff @(posedge gated_clock or negedge EN) begin
        if (!EN) sync <= 2'b00;
        else     sync <= {sync[0], 1'b1};
    end

    // Count to release and hold there
    always_ff @(posedge gated_clock or negedge EN) begin
        if (!EN)
            count <= 4'd0;
        else if (sync[1] && count != 4'd15)
            count <= count + 4'd1;
    end

    // Decode from the counter alone
    assign READY = (count == 4'd15);
    assign FAST  = !READY;

endmodule
