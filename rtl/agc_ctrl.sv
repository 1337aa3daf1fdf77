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
    localparam int CLEAR_CYCLES = 2;
    localparam int MAX_SHIFT = 5;
    localparam int DECAY_WINDOWS = 3;
    localparam int IDLE_WINDOWS = 2;
    localparam int SETTLE_CYCLES = 4;
    localparam int SETTLE_MIN_STEP = 8;

    localparam int RING_BITS = WINDOW / 2;
    localparam int QUIET_BITS = DECAY_WINDOWS > 2 ? $clog2(DECAY_WINDOWS) : 1;
    localparam int SHIFT_BITS = $clog2(MAX_SHIFT + 1);
    localparam int IDLE_BITS = IDLE_WINDOWS > 2 ? $clog2(IDLE_WINDOWS) : 1;

    // Refuse a window the phase count can't hold
    if (WINDOW < 4 || WINDOW % 2 != 0) begin : window_check
        $error("agc_ctrl: WINDOW = %0d, but the phase count needs an even window of 4 or more", WINDOW);
    end
    if (CLEAR_CYCLES < 1 || CLEAR_CYCLES > RING_BITS) begin : clear_check
        $error("agc_ctrl: CLEAR_CYCLES = %0d, but the phase count decodes 1 to %0d clear cycles", CLEAR_CYCLES,
               RING_BITS);
    end
    if (IDLE_WINDOWS < 1 || DECAY_WINDOWS < 1) begin : count_check
        $error("agc_ctrl: IDLE_WINDOWS = %0d and DECAY_WINDOWS = %0d, but both counts need a window or more",
               IDLE_WINDOWS, DECAY_WINDOWS);
    end
    if (SETTLE_CYCLES < 1 || SETTLE_CYCLES > WINDOW) begin : settle_check
        $error("agc_ctrl: SETTLE_CYCLES = %0d, but the pulse must end within one window", SETTLE_CYCLES);
    end

    logic                   mode;
    logic                   gated_clock;
    logic                   hold_sync;
    logic [RING_BITS-1:0]   phase;
    logic [QUIET_BITS-1:0]  quiet;
    logic [SHIFT_BITS-1:0]  shift;
    logic [SHIFT_BITS-1:0]  next_shift;
    logic                   rising;
    logic                   halving;
    logic                   grow;
    logic                   same;
    logic                   streak;
    logic                   pinned;
    logic [IDLE_BITS-1:0]   idle;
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
    // without a glitch. CLEAR covers phase 0, the cycle that ends as the code moves, and the cycle
    // after it. The detector then sees the new gain for a whole cycle before it is armed, because a
    // comparator still tripped by the old output would otherwise set a flag as CLEAR falls.
    assign last_edge = READY && phase == phase_state(WINDOW - 1);

    always_ff @(posedge gated_clock or negedge EN) begin
        if (!EN)
            phase <= '0;
        else if (!READY)
            phase <= '0;
        else
            phase <= {phase[RING_BITS-2:0], !phase[RING_BITS-1]};
    end

    assign CLEAR = !phase[RING_BITS-1] && !phase[CLEAR_CYCLES-1];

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

    // Count quiet windows
    // A window is quiet when neither flag was set. The code falls after DECAY_WINDOWS quiet windows
    // in a row, because a 2 MHz tone can leave two windows in a row without a negative peak in
    // their armed time.
    assign decay_due = !high_sample && !low_sample && quiet == QUIET_BITS'(DECAY_WINDOWS - 1);

    always_ff @(posedge gated_clock or negedge EN) begin
        if (!EN)
            quiet <= '0;
        else if (step_due) begin
            if (high_sample || low_sample || decay_due) quiet <= '0;
            else                                        quiet <= quiet + 1'b1;
        end
    end

    // Size the step as a search
    // A move of the search starts no run, because a two-code step right after it can jump the 2 dB
    // window where the gain curve is steepest. A single window inside the thresholds does not end a
    // search, because at 2 MHz a window can miss the positive peak while the output is far too high.
    assign pinned     = GAIN == (high_sample ? 8'hff : 8'h00);
    assign moving     = (high_sample || decay_due) && !pinned;
    assign same       = high_sample == rising;
    assign grow       = same && streak && !halving;
    assign next_shift = grow ? (shift == SHIFT_BITS'(MAX_SHIFT) ? shift : shift + 1'b1)
                             : (shift == '0 ? shift : shift - 1'b1);

    always_ff @(posedge gated_clock or negedge EN) begin
        if (!EN) begin
            shift   <= '0;
            rising  <= 1'b0;
            halving <= 1'b0;
            streak  <= 1'b0;
            idle    <= '0;
        end else if (step_due) begin
            if (moving) begin
                shift   <= next_shift;
                rising  <= high_sample;
                halving <= (halving || !same) && next_shift != '0;
                streak  <= same && !halving;
                idle    <= '0;
            end else if (low_sample && !high_sample) begin
                if (idle == IDLE_BITS'(IDLE_WINDOWS - 1)) begin
                    shift   <= '0;
                    halving <= 1'b0;
                    streak  <= 1'b0;
                end else begin
                    idle <= idle + 1'b1;
                end
            end
        end
    end

    // Step the code on the edge after the samples
    // The carry runs up from the step's bit as a borrow when the code falls, so the ninth bit marks
    // a step past 255 or below 0 alike.
    assign step = 9'd1 << next_shift;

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

    // Hold the offset loop in fast settle after a large growing step
    // A run of such steps renews the pulse on the edge that would end it, so it holds throughout.
    // Steps of the search get none, because at 2 MHz a release near the target holds up to 0.6 of
    // the output's peak as DC. ~GAIN is the room left below 255.
    assign large_step = moving && grow && step >= 9'(SETTLE_MIN_STEP)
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
