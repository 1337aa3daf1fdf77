// Gain-control loop controller

module agc_ctrl (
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

    localparam int WINDOW = 4;
    localparam int ATTACK_BOOSTS = 4;
    localparam int ATTACK_RESTART_WINDOWS = 2;
    localparam int DECAY_WINDOWS = 2;
    localparam int DECAY_BOOSTS = 4;
    localparam int SETTLE_CYCLES = 2;
    localparam int SETTLE_MIN_STEP = 4;

    localparam int RING_BITS = WINDOW / 2;
    localparam int MISSED_BITS = ATTACK_RESTART_WINDOWS > 2 ? $clog2(ATTACK_RESTART_WINDOWS) : 1;
    localparam int QUIET_BITS = DECAY_WINDOWS > 2 ? $clog2(DECAY_WINDOWS) : 1;
    localparam int BOOST_BITS = ATTACK_BOOSTS > 2 ? $clog2(ATTACK_BOOSTS) : 1;
    localparam int FALL_BITS = DECAY_BOOSTS > 2 ? $clog2(DECAY_BOOSTS) : 1;

    // Refuse a window the phase count can't hold
    if (WINDOW < 4 || WINDOW % 2 != 0) begin : window_check
        $error("agc_ctrl: WINDOW = %0d, but the phase count needs an even window of 4 or more", WINDOW);
    end
    if (SETTLE_CYCLES < 1 || SETTLE_CYCLES > WINDOW) begin : settle_check
        $error("agc_ctrl: SETTLE_CYCLES = %0d, but the pulse must end within one window", SETTLE_CYCLES);
    end

    logic                   mode;
    logic                   gated_clock;
    logic                   hold_sync;
    logic [RING_BITS-1:0]   phase;
    logic [MISSED_BITS-1:0] missed;
    logic [QUIET_BITS-1:0]  quiet;
    logic [BOOST_BITS-1:0]  boost;
    logic [FALL_BITS-1:0]   fall;
    logic                   last_edge;
    logic                   high_sample;
    logic                   low_sample;
    logic                   step_due;
    logic                   decay_due;
    logic                   moving;
    logic [8:0]             step;
    logic [8:0]             moved;
    logic                   large_step;
    logic                   settling;

    // Decode a phase from the count
    function automatic logic [RING_BITS-1:0] phase_state(input int number);
        logic [RING_BITS-1:0] state;
        for (int index = 0; index < RING_BITS; index++)
            state[index] = number > index && number <= index + RING_BITS;
        return state;
    endfunction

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
    // The phase is a Johnson count, which moves one bit on each edge, so CLEAR is decoded from it
    // without a glitch. CLEAR is high in phase 0 alone, the cycle in which the code moves.
    assign last_edge = READY && phase == phase_state(WINDOW - 1);

    always_ff @(posedge gated_clock or negedge EN) begin
        if (!EN)
            phase <= '0;
        else if (!READY)
            phase <= '0;
        else
            phase <= {phase[RING_BITS-2:0], !phase[RING_BITS-1]};
    end

    assign CLEAR = phase == '0;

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
    // The step falls back to one code only after ATTACK_RESTART_WINDOWS windows without HIGH, because
    // a low tone can leave a single window without a positive peak in its armed time.
    always_ff @(posedge gated_clock or negedge EN) begin
        if (!EN) begin
            boost  <= '0;
            missed <= '0;
        end else if (step_due) begin
            if (high_sample) begin
                missed <= '0;
                if (boost != BOOST_BITS'(ATTACK_BOOSTS - 1)) boost <= boost + 1'b1;
            end else if (missed == MISSED_BITS'(ATTACK_RESTART_WINDOWS - 1)) begin
                boost  <= '0;
                missed <= '0;
            end else begin
                missed <= missed + 1'b1;
            end
        end
    end

    // Count quiet windows, and double the decay step on each decay in a row
    assign decay_due = !high_sample && !low_sample && quiet == QUIET_BITS'(DECAY_WINDOWS - 1);

    always_ff @(posedge gated_clock or negedge EN) begin
        if (!EN) begin
            quiet <= '0;
            fall  <= '0;
        end else if (step_due) begin
            if (high_sample || low_sample) begin
                quiet <= '0;
                fall  <= '0;
            end else if (decay_due) begin
                quiet <= '0;
                if (fall != FALL_BITS'(DECAY_BOOSTS - 1)) fall <= fall + 1'b1;
            end else begin
                quiet <= quiet + 1'b1;
            end
        end
    end

    // Step the code on the edge after the samples
    // The carry runs up from the step's bit as a borrow when the code falls, so the ninth bit marks
    // a step past 255 or below 0 alike.
    assign moving = high_sample || decay_due;
    assign step   = 9'd1 << (high_sample ? boost : fall);

    always_comb begin
        logic carry;
        carry = 1'b0;
        for (int index = 0; index < 8; index++) begin
            carry = step[index] | carry;
            moved[index] = GAIN[index] ^ carry;
            carry = carry & (GAIN[index] == high_sample);
        end
        moved[8] = carry;
    end

    always_ff @(posedge gated_clock or negedge EN) begin
        if (!EN)
            GAIN <= '0;
        else if (step_due && moving)
            GAIN <= moved[8] ? {8{high_sample}} : moved[7:0];
    end

    // Hold the offset loop in fast settle after a large step
    // The pulse starts on the code's edge, which closes phase 0, and ends on the edge that closes
    // phase SETTLE_CYCLES. A step cut short at 0 or 255 counts by the codes it really moves, and
    // ~GAIN is the room left below 255.
    assign large_step = moving && step >= 9'(SETTLE_MIN_STEP)
                        && (high_sample ? ~GAIN : GAIN) >= 8'(SETTLE_MIN_STEP);

    always_ff @(posedge gated_clock or negedge EN) begin
        if (!EN)
            settling <= 1'b0;
        else if (step_due && large_step)
            settling <= 1'b1;
        else if (phase == phase_state(SETTLE_CYCLES % WINDOW))
            settling <= 1'b0;
    end

    assign SETTLE = FAST | settling;

endmodule
