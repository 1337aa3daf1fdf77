// Gain-control loop controller

module agc_ctrl (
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

    localparam int WINDOW = 4;
    localparam int ATTACK_BOOSTS = 4;
    localparam int DECAY_WINDOWS = 1;

    localparam int PHASE_BITS = WINDOW > 2 ? $clog2(WINDOW) : 1;
    localparam int QUIET_BITS = DECAY_WINDOWS > 2 ? $clog2(DECAY_WINDOWS) : 1;
    localparam int BOOST_BITS = ATTACK_BOOSTS > 2 ? $clog2(ATTACK_BOOSTS) : 1;
    localparam logic [8:0] TOP = 9'd255;

    logic                  mode;
    logic                  gated_clock;
    logic                  hold_sync;
    logic [PHASE_BITS-1:0] phase;
    logic [QUIET_BITS-1:0] quiet;
    logic [BOOST_BITS-1:0] boost;
    logic                  last_edge;
    logic                  high_sample;
    logic                  low_sample;
    logic                  step_due;
    logic [8:0]            raised;

    // Latch the mode while EN is low
    // The latch opens only once EN has taken LOOP low, so LOOP can't pulse as EN moves.
    sky130_fd_sc_hd__dlxtn_1 mode_latch (
        .D     (AGC),
        .GATE_N(EN),
        .Q     (mode)
    );

    assign LOOP = EN & mode;

    // Gate the clock at the port
    // GATE is low in power-down and in VCTRL mode, so no register toggles then.
    sky130_fd_sc_hd__dlclkp_1 clock_gate (
        .CLK (CLK),
        .GATE(LOOP),
        .GCLK(gated_clock)
    );

    // Synchronise HOLD
    // One stage is enough, because the window's last edge reads it a whole cycle later.
    always_ff @(posedge gated_clock or negedge EN) begin
        if (!EN) hold_sync <= 1'b0;
        else     hold_sync <= HOLD;
    end

    // Count the window from READY
    // CLEAR stays high in phases 0 and 1, so the flags re-arm a whole cycle after the code moves,
    // once the DAC and the signal path have settled.
    assign last_edge = READY && phase == PHASE_BITS'(WINDOW - 1);

    always_ff @(posedge gated_clock or negedge EN) begin
        if (!EN) begin
            phase <= '0;
            CLEAR <= 1'b1;
        end else if (!READY || last_edge) begin
            phase <= '0;
            CLEAR <= 1'b1;
        end else begin
            phase <= phase + 1'b1;
            CLEAR <= phase == '0;
        end
    end

    // Sample the flags on the window's last edge
    // HIGH and LOW are set by the detector's latches asynchronously to CLK, so these two flops are
    // the only registers that see them. A sample that goes metastable then has a whole cycle to
    // resolve before the code reads it. HOLD as seen at the same edge decides whether a step is due.
    always_ff @(posedge gated_clock or negedge EN) begin
        if (!EN) begin
            high_sample <= 1'b0;
            low_sample  <= 1'b0;
            step_due    <= 1'b0;
        end else begin
            if (last_edge) begin
                high_sample <= HIGH;
                low_sample  <= LOW;
            end
            step_due <= last_edge && !hold_sync;
        end
    end

    // Double the attack step in each HIGH window in a row
    // A lone HIGH window moves the code by one, so the loop settles in single codes where the gain
    // curve is steep, while a run of HIGH windows still crosses the flat low codes quickly.
    assign raised = {1'b0, GAIN} + (9'd1 << boost);

    always_ff @(posedge gated_clock or negedge EN) begin
        if (!EN)
            boost <= '0;
        else if (!READY)
            boost <= '0;
        else if (step_due && !high_sample)
            boost <= '0;
        else if (step_due && boost != BOOST_BITS'(ATTACK_BOOSTS - 1))
            boost <= boost + 1'b1;
    end

    // Step the code on the edge after the samples
    always_ff @(posedge gated_clock or negedge EN) begin
        if (!EN) begin
            GAIN  <= '0;
            quiet <= '0;
        end else if (step_due) begin
            if (high_sample) begin
                GAIN  <= raised > TOP ? 8'd255 : raised[7:0];
                quiet <= '0;
            end else if (low_sample) begin
                quiet <= '0;
            end else if (quiet == QUIET_BITS'(DECAY_WINDOWS - 1)) begin
                if (GAIN != 8'd0) GAIN <= GAIN - 8'd1;
                quiet <= '0;
            end else begin
                quiet <= quiet + 1'b1;
            end
        end
    end

endmodule
