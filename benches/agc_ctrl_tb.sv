// Gain-control loop controller testbench

`timescale 1ns / 1ps

module agc_ctrl_tb #(
    parameter int WINDOW = 0,
    parameter int ATTACK_BOOSTS = 0,
    parameter int ATTACK_RESTART_WINDOWS = 0,
    parameter int DECAY_WINDOWS = 0,
    parameter int DECAY_BOOSTS = 0,
    parameter int SETTLE_CYCLES = 0,
    parameter int SETTLE_MIN_STEP = 0
);

    localparam realtime PERIOD = 100.0;
    localparam realtime SAMPLE_DELAY = 2.0;
    localparam realtime PEAK_PERIOD = 61.8;
    localparam realtime FAST_PERIOD = 731.3;
    localparam realtime GUARD_AFTER = 3.0;
    localparam realtime GUARD_BEFORE = 1.0;
    localparam int READY_EDGE = 17;
    localparam int EN_PHASES = 12;
    localparam int RANDOM_WINDOWS = 600;
    localparam int LONGEST_RUN = 8;
    localparam int PLAN_LIMIT = 1000;
    localparam int SEED = 7;
    localparam int CYCLE_LIMIT = 20000;
    localparam int REPORT_LIMIT = 20;

    logic CLK = 1'b0;
    logic EN = 1'b1;
    logic READY = 1'b0;
    logic FAST = 1'b0;
    logic AGC = 1'b1;
    logic HOLD = 1'b0;
    logic HIGH = 1'b0;
    logic LOW = 1'b0;
    wire [7:0] GAIN, model_gain;
    wire CLEAR, LOOP, SETTLE, model_clear, model_loop, model_settle;

    realtime last_rise = 0.0;
    realtime last_fast = 0.0;
    int level = 0;
    bit stuck = 1'b0;
    bit fast_noise = 1'b0;
    int seed = SEED;

    // Expected loop state, and whether the last code edge issued a pulse
    int code = 0;
    int boost = 0;
    int missed = 0;
    int quiet = 0;
    int fall = 0;
    int moved = 0;
    bit pulsed = 1'b0;

`ifdef NETLIST
    agc_ctrl dut (
        .CLK      (CLK),
        .EN       (EN),
        .READY    (READY),
        .FAST     (FAST),
        .AGC      (AGC),
        .HOLD     (HOLD),
        .HIGH     (HIGH),
        .LOW      (LOW),
        .\GAIN[0] (GAIN[0]),
        .\GAIN[1] (GAIN[1]),
        .\GAIN[2] (GAIN[2]),
        .\GAIN[3] (GAIN[3]),
        .\GAIN[4] (GAIN[4]),
        .\GAIN[5] (GAIN[5]),
        .\GAIN[6] (GAIN[6]),
        .\GAIN[7] (GAIN[7]),
        .CLEAR    (CLEAR),
        .LOOP     (LOOP),
        .SETTLE   (SETTLE)
    );
`else
    agc_ctrl dut (
        .CLK   (CLK),
        .EN    (EN),
        .READY (READY),
        .FAST  (FAST),
        .AGC   (AGC),
        .HOLD  (HOLD),
        .HIGH  (HIGH),
        .LOW   (LOW),
        .GAIN  (GAIN),
        .CLEAR (CLEAR),
        .LOOP  (LOOP),
        .SETTLE(SETTLE)
    );
`endif

    agc_ctrl_model #(
        .WINDOW                (WINDOW),
        .ATTACK_BOOSTS         (ATTACK_BOOSTS),
        .ATTACK_RESTART_WINDOWS(ATTACK_RESTART_WINDOWS),
        .DECAY_WINDOWS         (DECAY_WINDOWS),
        .DECAY_BOOSTS          (DECAY_BOOSTS),
        .SETTLE_CYCLES         (SETTLE_CYCLES),
        .SETTLE_MIN_STEP       (SETTLE_MIN_STEP)
    ) model (
        .CLK   (CLK),
        .EN    (EN),
        .READY (READY),
        .FAST  (FAST),
        .AGC   (AGC),
        .HOLD  (HOLD),
        .HIGH  (HIGH),
        .LOW   (LOW),
        .GAIN  (model_gain),
        .CLEAR (model_clear),
        .LOOP  (model_loop),
        .SETTLE(model_settle)
    );

    always #(PERIOD / 2) CLK = !CLK;

    always @(posedge CLK) last_rise = $realtime;
    always @(FAST) last_fast = $realtime;

    `include "seq_checks.svh"

    // Test each output alone, because Icarus reports every concatenation as unknown
    function automatic bit outputs_unknown;
        return $isunknown(GAIN) || $isunknown(CLEAR) || $isunknown(LOOP) || $isunknown(SETTLE);
    endfunction

    function automatic string outputs_text;
        return $sformatf("GAIN=%b CLEAR=%b LOOP=%b SETTLE=%b", GAIN, CLEAR, LOOP, SETTLE);
    endfunction

    task automatic check_outputs(input string event_name);
        if (compare_model)
            check(GAIN === model_gain && CLEAR === model_clear && LOOP === model_loop
                  && SETTLE === model_settle,
                  $sformatf("after %s: %s, model GAIN=%0d CLEAR=%b LOOP=%b SETTLE=%b",
                            event_name, $sformatf("GAIN=%0d CLEAR=%b LOOP=%b SETTLE=%b", GAIN, CLEAR, LOOP, SETTLE),
                            model_gain, model_clear, model_loop, model_settle));
    endtask

    always @(FAST) begin #SAMPLE_DELAY; sample("FAST change"); end

    // Expect the registers to move only just after a rising CLK edge or with EN low
    always @(GAIN or CLEAR) begin
        if (en_fell && EN === 1'b1 && $realtime - last_rise > SAMPLE_DELAY)
            fail($sformatf("GAIN=%0d CLEAR=%b moved %0.1f ns after the last rising CLK edge",
                           GAIN, CLEAR, $realtime - last_rise));
    end

    always @(SETTLE) begin
        if (en_fell && EN === 1'b1 && $realtime - last_rise > SAMPLE_DELAY
            && $realtime - last_fast > SAMPLE_DELAY)
            fail($sformatf("SETTLE=%b moved %0.1f ns after the last rising CLK edge, with FAST steady",
                           SETTLE, $realtime - last_rise));
    end

    // Expect neither LOOP nor the gated clock to rise outside the loop mode
    always @(posedge LOOP) begin
        #0.1;
        if (en_fell && model_loop !== 1'b1) fail("LOOP rose outside the loop mode");
    end

    always @(posedge dut.gated_clock) begin
        if (en_fell && model_loop !== 1'b1) fail("the gated clock rose outside the loop mode");
    end

    // Stand in for the detector: the peaks of a tone set the flag latches, and CLEAR resets them.
    // Peaks avoid the first few ns after a rising CLK edge, where the netlist's CLEAR is still moving
    // (its flops switch 1 ns after the edge), and the edge itself, where the model and the controller
    // would race for the flags.
    function automatic bit clear_of_edges;
        realtime since = $realtime - last_rise;
        return since >= GUARD_AFTER && since <= PERIOD - GUARD_BEFORE;
    endfunction

    always @(CLEAR or stuck) begin
        if (!stuck && CLEAR !== 1'b0) begin
            HIGH = 1'b0;
            LOW = 1'b0;
        end
    end

    task automatic trip(input int peak_level);
        if (!stuck && CLEAR === 1'b0) begin
            if (peak_level >= 1) LOW = 1'b1;
            if (peak_level >= 2) HIGH = 1'b1;
        end
    endtask

    always begin
        #(PEAK_PERIOD);
        if (clear_of_edges()) trip(level);
    end

    // Toggle FAST now and then in the random run
    // wake_seq holds FAST low after READY, but the controller must pass it through at any time. A toggle
    // also keeps its own sample, 2 ns later, clear of the next rising edge.
    always begin
        #(FAST_PERIOD);
        if (fast_noise && clear_of_edges() && $realtime - last_rise <= PERIOD - GUARD_BEFORE - SAMPLE_DELAY)
            FAST = !FAST;
    end

    // EN moves 3 ns or more from either CLK edge, so that every sample sees one event settled
    function automatic realtime phase_of(input int index);
        return 3.0 + 7.0 * (index % 6) + 50.0 * ((index / 6) % 2);
    endfunction

    // Find the code after a run of HIGH windows from a given attack step
    function automatic int raised(input int from, input int windows, input int from_boost);
        int step = 1 << from_boost;
        for (int number = 0; number < windows; number++) begin
            from = (from + step > 255) ? 255 : from + step;
            if (step < 1 << (ATTACK_BOOSTS - 1)) step *= 2;
        end
        return from;
    endfunction

    // Apply the flags of one window that steps to the expected state
    task automatic expect_window(input int window_level);
        int earlier = code;
        if (window_level >= 2) begin
            code = (code + (1 << boost) > 255) ? 255 : code + (1 << boost);
            if (boost < ATTACK_BOOSTS - 1) boost++;
            missed = 0;
            quiet = 0;
            fall = 0;
        end else begin
            missed++;
            if (missed == ATTACK_RESTART_WINDOWS) begin
                boost = 0;
                missed = 0;
            end
            if (window_level == 1) begin
                quiet = 0;
                fall = 0;
            end else begin
                quiet++;
                if (quiet == DECAY_WINDOWS) begin
                    code = (code < 1 << fall) ? 0 : code - (1 << fall);
                    if (fall < DECAY_BOOSTS - 1) fall++;
                    quiet = 0;
                end
            end
        end
        moved = (code > earlier) ? code - earlier : earlier - code;
    endtask

    task automatic expect_held;
        moved = 0;
    endtask

    task automatic expect_outputs(input int gain, input bit clear, input bit loop, input bit settle,
                                  input string name);
        check(GAIN === gain[7:0] && CLEAR === clear && LOOP === loop && SETTLE === settle,
              $sformatf("%s: GAIN=%0d CLEAR=%b LOOP=%b SETTLE=%b, expected %0d %b %b %b",
                        name, GAIN, CLEAR, LOOP, SETTLE, gain, clear, loop, settle));
    endtask

    // Check the expected code just after the edge that steps it, in phase 1
    task automatic expect_code(input string name);
        expect_outputs(code, 1'b0, 1'b1, FAST || moved >= SETTLE_MIN_STEP, name);
    endtask

    // Check the last step of a directed case against its own count of codes
    task automatic expect_step(input int step, input string name);
        check(moved == step, $sformatf("%s: expected a step of %0d codes, the expected state moved %0d",
                                       name, step, moved));
        expect_code(name);
    endtask

    // Raise EN at a phase, and READY after the sequencer's count as wake_seq would
    // FAST stays high through the count unless the case drops it to expose the pulse. The task ends on
    // the first edge after READY, which opens phase 1, where every window run starts.
    task automatic start(input bit mode, input realtime phase, input string name,
                         input bit count_fast = 1'b1);
        AGC = mode;
        code = 0;
        boost = 0;
        missed = 0;
        quiet = 0;
        fall = 0;
        moved = 0;
        pulsed = 1'b0;
        at_phase(phase);
        EN = 1'b1;
        FAST = count_fast;
        #SAMPLE_DELAY;
        expect_outputs(0, 1'b1, mode, count_fast, $sformatf("%s, EN rise", name));
        for (int edge_number = 1; edge_number <= READY_EDGE; edge_number++) begin
            @(posedge CLK);
            #SAMPLE_DELAY;
            expect_outputs(0, 1'b1, mode, count_fast,
                           $sformatf("%s, edge %0d before READY", name, edge_number));
        end
        READY = 1'b1;
        FAST = 1'b0;
        @(posedge CLK);
        #SAMPLE_DELAY;
        expect_outputs(0, !mode, mode, 1'b0, $sformatf("%s, first edge after READY", name));
    endtask

    // Drop EN at a phase and check the reset at once, then raise FAST as wake_seq would
    // SETTLE is checked before FAST rises, so a pulse that EN failed to clear shows.
    task automatic stop(input realtime phase, input string name);
        at_phase(phase);
        EN = 1'b0;
        READY = 1'b0;
        #SAMPLE_DELAY;
        expect_outputs(0, 1'b1, 1'b0, FAST, $sformatf("%s, EN fall at %0.1f ns", name, phase));
        FAST = 1'b1;
        #SAMPLE_DELAY;
        expect_outputs(0, 1'b1, 1'b0, 1'b1, $sformatf("%s, FAST high in power-down", name));
        level = 0;
        HOLD = 1'b0;
        repeat (2) @(posedge CLK);
    endtask

    // Wait for one edge of a window run and check CLEAR, SETTLE and the code there
    // Edge number n of the run opens phase n + 1 of the window, counted modulo WINDOW, and the last
    // edge of the run steps the code.
    task automatic window_edge(input int step, input logic [7:0] earlier);
        int change;
        @(posedge CLK);
        #SAMPLE_DELAY;
        if (step < WINDOW) begin
            check(GAIN === earlier && CLEAR === (step == WINDOW - 1)
                  && SETTLE === (FAST || pulsed && step < SETTLE_CYCLES),
                  $sformatf("edge into phase %0d: GAIN=%0d CLEAR=%b SETTLE=%b, expected %0d %b %b",
                            (step + 1) % WINDOW, GAIN, CLEAR, SETTLE, earlier, step == WINDOW - 1,
                            FAST || pulsed && step < SETTLE_CYCLES));
        end else begin
            change = (GAIN > earlier) ? GAIN - earlier : earlier - GAIN;
            pulsed = change >= SETTLE_MIN_STEP;
            check(CLEAR === 1'b0 && SETTLE === (FAST || pulsed),
                  $sformatf("code edge from %0d to %0d: CLEAR=%b SETTLE=%b, expected 0 %b",
                            earlier, GAIN, CLEAR, SETTLE, FAST || pulsed));
        end
    endtask

    // Change FAST in a window run and check SETTLE at once
    task automatic change_fast(input int step, input realtime fast_time, input bit fast_value);
        #(fast_time - SAMPLE_DELAY);
        FAST = fast_value;
        #SAMPLE_DELAY;
        check(SETTLE === (FAST || pulsed && step - 1 < SETTLE_CYCLES),
              $sformatf("FAST=%b in phase %0d: SETTLE=%b", FAST, step % WINDOW, SETTLE));
    endtask

    // Run one window at a level from phase 1, and change HOLD or FAST in the cycle of a given phase
    // The run ends on the edge that steps the code from its flags, after phase 0 of the next window,
    // so HOLD changed in that phase 0 acts a window late.
    task automatic window(input int window_level, input int hold_cycle = -1,
                          input realtime hold_time = 0.0, input bit hold_value = 1'b0,
                          input int fast_cycle = -1, input realtime fast_time = 0.0,
                          input bit fast_value = 1'b0);
        logic [7:0] earlier = GAIN;
        level = window_level;
        for (int step = 1; step <= WINDOW; step++) begin
            if (step % WINDOW == hold_cycle) begin
                #(hold_time - SAMPLE_DELAY);
                HOLD = hold_value;
            end
            if (step % WINDOW == fast_cycle) change_fast(step, fast_time, fast_value);
            window_edge(step, earlier);
        end
    endtask

    // Run one window without a tone, and trip the detector once in the cycle of a given phase
    task automatic peak_window(input int peak_level, input int peak_cycle, input realtime peak_time);
        logic [7:0] earlier = GAIN;
        level = 0;
        for (int step = 1; step <= WINDOW; step++) begin
            if (step % WINDOW == peak_cycle) begin
                #(peak_time - SAMPLE_DELAY);
                trip(peak_level);
            end
            window_edge(step, earlier);
        end
    endtask

    // Run windows at one level and check the code after each
    task automatic run(input int window_level, input int count, input string name);
        for (int number = 1; number <= count; number++) begin
            window(window_level);
            expect_window(window_level);
            expect_code($sformatf("%s, window %0d", name, number));
        end
    endtask

    // Reach a code from below, restarting the attack step where the next one would pass it
    task automatic climb_to(input int target, input string name);
        for (int number = 0; number < PLAN_LIMIT && code < target; number++)
            run((1 << boost <= target - code) ? 2 : 1, 1, name);
        check(code == target, $sformatf("%s: code %0d, not %0d", name, code, target));
    endtask

    // Reach a code from above, restarting the decay step where the next one would pass it
    task automatic decay_to(input int target, input string name);
        for (int number = 0; number < PLAN_LIMIT && code > target; number++)
            run((1 << fall <= code - target) ? 0 : 1, 1, name);
        check(code == target, $sformatf("%s: code %0d, not %0d", name, code, target));
    endtask

    initial begin
        realtime phase;
        int top_windows;
        int top_step;
        int choice;
        int window_level;
        int run_left;
        int lowest;
        int highest;
        int held;
        int top_steps;
        int decays;
        int pulses;
        int expected;
        int steps;
        bit settle;

        $timeformat(-9, 2, " ns", 0);

        // Refuse to run without the controller's parameters
        if (WINDOW < 3 || ATTACK_BOOSTS < 1 || ATTACK_RESTART_WINDOWS < 1 || DECAY_WINDOWS < 1
            || DECAY_BOOSTS < 1 || SETTLE_CYCLES < 1 || SETTLE_MIN_STEP < 1) begin
            $display("seq_bench: agc_ctrl parameters missing: WINDOW=%0d ATTACK_BOOSTS=%0d ATTACK_RESTART_WINDOWS=%0d DECAY_WINDOWS=%0d DECAY_BOOSTS=%0d SETTLE_CYCLES=%0d SETTLE_MIN_STEP=%0d",
                     WINDOW, ATTACK_BOOSTS, ATTACK_RESTART_WINDOWS, DECAY_WINDOWS, DECAY_BOOSTS,
                     SETTLE_CYCLES, SETTLE_MIN_STEP);
            $finish;
        end
        $display("seq_bench: agc_ctrl with WINDOW=%0d ATTACK_BOOSTS=%0d ATTACK_RESTART_WINDOWS=%0d DECAY_WINDOWS=%0d DECAY_BOOSTS=%0d SETTLE_CYCLES=%0d SETTLE_MIN_STEP=%0d",
                 WINDOW, ATTACK_BOOSTS, ATTACK_RESTART_WINDOWS, DECAY_WINDOWS, DECAY_BOOSTS,
                 SETTLE_CYCLES, SETTLE_MIN_STEP);

        // Start with EN high and every register unknown
        repeat (4) @(posedge CLK);
        at_phase(25.0);
        // CLEAR and SETTLE can resolve early, because unknown clock edges with READY low load the
        // phase with 0, and the phase can clear the pulse.
        check($isunknown(GAIN) && $isunknown(LOOP),
              $sformatf("reset: GAIN=%b LOOP=%b before the first EN fall, not unknown", GAIN, LOOP));
        EN = 1'b0;
        en_fell = 1'b1;
        compare_model = 1'b1;
        cases++;
        #SAMPLE_DELAY;
        expect_outputs(0, 1'b1, 1'b0, 1'b0, "reset: after the first EN fall, FAST low");

        // Follow FAST in power-down
        for (int toggle = 1; toggle <= 3; toggle++) begin
            #(0.37 * PERIOD);
            FAST = !FAST;
            #SAMPLE_DELAY;
            expect_outputs(0, 1'b1, 1'b0, FAST, $sformatf("power-down, FAST change %0d", toggle));
        end
        repeat (3) @(posedge CLK);
        report_group("reset");

        // Stay idle in VCTRL mode with the flags stuck high, ignore AGC while EN is high, and pass FAST
        for (int index = 0; index < EN_PHASES; index++) begin
            phase = phase_of(index);
            cases++;
            stuck = 1'b1;
            HIGH = 1'b1;
            LOW = 1'b1;
            start(1'b0, phase, $sformatf("VCTRL mode, EN rise at %0.1f ns", phase), index % 2);
            at_phase(phase_of(EN_PHASES - 1 - index));
            AGC = 1'b1;
            repeat (3 * WINDOW) begin
                @(posedge CLK);
                #SAMPLE_DELAY;
                expect_outputs(0, 1'b1, 1'b0, 1'b0, $sformatf("VCTRL mode, AGC high at %0.1f ns", phase));
            end
            at_phase(phase_of((index + 4) % EN_PHASES));
            FAST = 1'b1;
            #SAMPLE_DELAY;
            expect_outputs(0, 1'b1, 1'b0, 1'b1, "VCTRL mode, FAST raised");
            repeat (2) @(posedge CLK);
            #SAMPLE_DELAY;
            expect_outputs(0, 1'b1, 1'b0, 1'b1, "VCTRL mode, FAST high");
            #(phase_of(index) - SAMPLE_DELAY);
            FAST = 1'b0;
            #SAMPLE_DELAY;
            expect_outputs(0, 1'b1, 1'b0, 1'b0, "VCTRL mode, FAST dropped");
            stop(phase_of((index * 5 + 3) % EN_PHASES), "VCTRL mode");
            stuck = 1'b0;
        end
        report_group("VCTRL mode");

        // Hold the code at 0 until READY, then check CLEAR, the attack and the pulse on each edge
        // Edge n after READY opens phase n of the window, counted modulo WINDOW, and the code steps
        // on the edge after each window. FAST is low through the count in every other case, so that
        // a pulse before READY would show.
        for (int index = 0; index < EN_PHASES; index++) begin
            phase = phase_of(index);
            cases++;
            stuck = 1'b1;
            HIGH = 1'b1;
            LOW = 1'b1;
            start(1'b1, phase, $sformatf("loop mode, EN rise at %0.1f ns", phase), index % 2);
            stuck = 1'b0;
            level = 2;
            for (int edge_number = 2; edge_number <= 3 * WINDOW + 1; edge_number++) begin
                steps = (edge_number - 1) / WINDOW;
                settle = steps >= 1 && (edge_number - 1) % WINDOW < SETTLE_CYCLES
                         && raised(0, steps, 0) - raised(0, steps - 1, 0) >= SETTLE_MIN_STEP;
                @(posedge CLK);
                #SAMPLE_DELAY;
                expect_outputs(raised(0, steps, 0), edge_number % WINDOW == 0, 1'b1, settle,
                               $sformatf("loop mode, EN rise at %0.1f ns, edge %0d after READY",
                                         phase, edge_number));
            end
            // Drop EN within the pulse of the last step
            stop(phase_of((index * 7 + 2) % EN_PHASES), "loop mode");
        end
        report_group("READY and CLEAR");

        // Hold the code at 0 through quiet windows, then attack to the top and stay there
        cases++;
        start(1'b1, 40.0, "attack");
        run(0, 2 * DECAY_WINDOWS, "attack, decay at 0");
        for (top_windows = 1; top_windows < 255 && raised(0, top_windows, 0) < 255; top_windows++);
        run(2, top_windows + 2, "attack");
        expect_step(0, "attack, at 255");
        report_group("attack");

        // Decay from the top in growing steps
        cases++;
        run(0, DECAY_WINDOWS * (DECAY_BOOSTS + 1), "decay from the top");
        expected = 255 - ((1 << DECAY_BOOSTS) - 1) - (1 << (DECAY_BOOSTS - 1));
        check(GAIN === expected[7:0], $sformatf("decay from the top: GAIN=%0d, expected %0d", GAIN, expected));
        expect_step(1 << (DECAY_BOOSTS - 1), "decay from the top, largest step");

        // Restart the quiet count and the decay step on LOW, then on HIGH
        run(1, 1, "LOW after the decay");
        if (DECAY_WINDOWS > 1) begin
            run(0, DECAY_WINDOWS - 1, "quiet count restarted by LOW");
            expect_step(0, "quiet count restarted by LOW");
        end
        run(0, 1, "decay after LOW");
        expect_step(1, "decay after LOW");
        run(0, DECAY_WINDOWS, "second decay after LOW");
        expect_step(DECAY_BOOSTS > 1 ? 2 : 1, "second decay after LOW");
        run(2, 1, "HIGH after the decay");
        expect_step(1, "HIGH after the decay");
        if (DECAY_WINDOWS > 1) begin
            run(0, DECAY_WINDOWS - 1, "quiet count restarted by HIGH");
            expect_step(0, "quiet count restarted by HIGH");
        end
        run(0, 1, "decay after HIGH");
        expect_step(1, "decay after HIGH");

        // Never decay on quiet windows between LOW windows
        for (int number = 0; number < 3 && DECAY_WINDOWS > 1; number++) begin
            run(1, 1, "LOW between quiet windows");
            run(0, DECAY_WINDOWS - 1, "quiet windows between LOW windows");
            expect_step(0, "quiet windows between LOW windows");
        end
        report_group("decay steps");

        // Decay to 0 and stay there
        cases++;
        decay_to(0, "decay to 0");
        run(0, DECAY_WINDOWS, "decay at 0");
        expect_step(0, "decay at 0");

        // Cut a decay step short at 0, and pulse by the codes it moves
        cases++;
        climb_to(5, "climb to 5");
        run(1, 1, "LOW at 5");
        run(0, 3 * DECAY_WINDOWS, "decay from 5");
        expect_step(DECAY_BOOSTS > 1 ? 2 : 1, "decay cut short at 0");
        climb_to(2, "climb to 2");
        run(1, 1, "LOW at 2");
        run(0, 2 * DECAY_WINDOWS, "decay from 2");
        expect_step(1, "decay of two codes cut short at 0");
        report_group("decay to 0");

        // Cut an attack step short at 255, and pulse by the codes it moves
        // Start the run at the code from which windows of the top step meet 250 exactly.
        cases++;
        top_step = 1 << (ATTACK_BOOSTS - 1);
        for (top_windows = ATTACK_BOOSTS; raised(0, top_windows + 1, 0) <= 250; top_windows++);
        climb_to(250 - raised(0, top_windows, 0), "climb before the run to 250");
        run(1, ATTACK_RESTART_WINDOWS, "restart before the run to 250");
        run(2, top_windows, "run to 250");
        check(GAIN === 8'd250 && boost == ATTACK_BOOSTS - 1,
              $sformatf("run to 250: GAIN=%0d with attack step %0d", GAIN, 1 << boost));
        run(2, 1, "saturation from 250");
        expect_step(top_step > 5 ? 5 : top_step, "attack cut short at 255");
        for (int number = 0; number < 5 && code < 255; number++) run(2, 1, "attack to 255");
        run(2, 1, "saturation at 255");
        expect_step(0, "attack at 255");
        decay_to(253, "decay to 253");
        run(2, 1, "attack from 253");
        expect_step(1, "attack from 253");
        run(2, 1, "attack from 254");
        expect_step(1, "attack of two codes cut short at 255");
        report_group("saturation");

        // Freeze the code with HOLD raised and dropped at several phases
        cases++;
        decay_to(40, "decay before HOLD");
        run(2, 3, "attack before HOLD");
        window(2, 0, 30.0, 1'b1);
        expect_window(2);
        expect_code("HOLD raised in phase 0, a window late");
        for (int number = 0; number < 3; number++) begin
            window(2);
            expect_held();
            expect_code($sformatf("HOLD against HIGH, window %0d", number + 1));
        end
        for (int number = 0; number < 2 * DECAY_WINDOWS + 1; number++) begin
            window(number % 2);
            expect_held();
            expect_code($sformatf("HOLD against quiet windows, window %0d", number + 1));
        end
        window(2, 1, 64.5, 1'b0);
        expect_window(2);
        expect_code("HOLD dropped in phase 1");
        window(2, 1, 30.0, 1'b1);
        expect_held();
        expect_code("HOLD raised in phase 1");
        window(2, WINDOW - 2, 64.5, 1'b0);
        expect_window(2);
        expect_code("HOLD dropped in the next to last phase");
        window(2, WINDOW - 2, 81.3, 1'b1);
        expect_held();
        expect_code("HOLD raised in the next to last phase");
        window(2, WINDOW - 1, 17.7, 1'b0);
        expect_held();
        expect_code("HOLD dropped in the last phase, a window late");
        window(2);
        expect_window(2);
        expect_code("attack after HOLD");
        window(2, WINDOW - 1, 40.0, 1'b1);
        expect_window(2);
        expect_code("HOLD raised in the last phase, a window late");
        window(2);
        expect_held();
        expect_code("HOLD against HIGH after a late rise");
        window(2, 0, 50.0, 1'b0);
        expect_held();
        expect_code("HOLD dropped in phase 0, a window late");
        window(2);
        expect_window(2);
        expect_code("attack after HOLD dropped in phase 0");
        report_group("HOLD");

        // Arm the flags from phase 1 to the window's last edge, and clear them in phase 0
        cases++;
        run(2, 1, "attack before single flags");
        peak_window(2, 1, GUARD_AFTER);
        expect_window(2);
        expect_code("HIGH set just after CLEAR falls");
        peak_window(2, 1, 50.0);
        expect_window(2);
        expect_code("HIGH set in phase 1");
        peak_window(2, WINDOW - 1, PERIOD - GUARD_BEFORE);
        expect_window(2);
        expect_code("HIGH set just before the window's last edge");
        peak_window(2, 0, GUARD_AFTER);
        expect_window(0);
        expect_code("HIGH set just after the window's last edge");
        peak_window(2, 0, 50.0);
        expect_window(0);
        expect_code("HIGH set in phase 0");
        peak_window(2, 0, PERIOD - GUARD_BEFORE);
        expect_window(0);
        expect_code("HIGH set just before the code's edge");
        peak_window(1, 2, 50.0);
        expect_window(1);
        expect_code("LOW set in phase 2");
        report_group("flags against CLEAR");

        // Keep the loop mode when AGC falls while EN is high
        cases++;
        #50.0;
        AGC = 1'b0;
        run(2, 2, "AGC low while EN is high");
        stop(33.0, "AGC low while EN is high");
        start(1'b0, 71.0, "VCTRL mode after AGC fell");
        repeat (3 * WINDOW) begin
            @(posedge CLK);
            #SAMPLE_DELAY;
            expect_outputs(0, 1'b1, 1'b0, 1'b0, "VCTRL mode after AGC fell");
        end
        stop(12.0, "VCTRL mode after AGC fell");
        report_group("AGC while EN is high");

        // Double the attack step in a run of HIGH windows, up to its top
        cases++;
        start(1'b1, 27.0, "boost");
        top_step = 1 << (ATTACK_BOOSTS - 1);
        run(2, ATTACK_BOOSTS + 1, "boost, HIGH windows in a row");
        expected = (1 << ATTACK_BOOSTS) - 1 + top_step;
        check(GAIN === expected[7:0], $sformatf("boost: GAIN=%0d, expected %0d", GAIN, expected));
        expect_step(top_step, "boost, top step");

        // Keep the step over fewer windows without HIGH than restart it, LOW or quiet alike
        cases++;
        for (int gap = 1; gap < ATTACK_RESTART_WINDOWS; gap++) begin
            run(1, gap, "boost, LOW windows");
            run(2, 1, "boost, HIGH after LOW windows");
            expect_step(top_step, "boost, step kept over LOW windows");
            run(0, gap, "boost, quiet windows");
            run(2, 1, "boost, HIGH after quiet windows");
            expect_step(top_step, "boost, step kept over quiet windows");
        end

        // Restart the step at one code after ATTACK_RESTART_WINDOWS windows without HIGH
        run(1, 1, "boost, LOW window");
        run(0, ATTACK_RESTART_WINDOWS - 1, "boost, quiet windows");
        run(2, 1, "boost, HIGH after the restart");
        expect_step(1, "boost, step restarted");
        run(2, 1, "boost, second HIGH after the restart");
        expect_step(ATTACK_BOOSTS > 1 ? 2 : 1, "boost, second step after the restart");
        run(0, ATTACK_RESTART_WINDOWS, "boost, quiet windows before a restart");
        run(2, 1, "boost, HIGH after quiet windows");
        expect_step(1, "boost, step restarted by quiet windows");

        // Keep the step across windows frozen by HOLD, and issue no pulse under HOLD
        // HOLD raised in phase 0 freezes the next window, and dropped there frees the one after.
        cases++;
        run(2, 2, "boost, HIGH windows before HOLD");
        window(2, 0, 30.0, 1'b1);
        expect_window(2);
        expect_code("boost, HIGH window before HOLD");
        window(2);
        expect_held();
        expect_code("boost, HIGH window under HOLD");
        window(0);
        window(1, 0, 30.0, 1'b0);
        expect_held();
        expect_code("boost, quiet and LOW windows under HOLD");
        window(2);
        expect_window(2);
        expect_step(1 << (ATTACK_BOOSTS - 1 < 4 ? ATTACK_BOOSTS - 1 : 4), "boost, HIGH window after HOLD");
        report_group("boost");

        // Pass FAST through SETTLE around the pulse
        cases++;
        run(2, 1, "pulse before FAST");
        window(1, -1, 0.0, 1'b0, 1, 30.0, 1'b1);
        expect_window(1);
        expect_code("FAST raised within the pulse");
        run(2, 1, "pulse under FAST");
        window(1, -1, 0.0, 1'b0, 1, 30.0, 1'b0);
        expect_window(1);
        expect_code("FAST dropped within the pulse");
        if (ATTACK_RESTART_WINDOWS > 2) run(1, ATTACK_RESTART_WINDOWS - 2, "LOW windows before the restart");
        window(1, -1, 0.0, 1'b0, WINDOW - 1, 60.0, 1'b1);
        expect_window(1);
        expect_code("FAST raised after the pulse");
        window(2, -1, 0.0, 1'b0, 1, 20.0, 1'b0);
        expect_window(2);
        expect_step(1, "FAST dropped before a single step");
        stop(61.0, "pulse");
        report_group("FAST and the pulse");

        // Run random runs of levels, HOLD and FAST against the model
        cases++;
        start(1'b1, 44.0, "random");
        window(2);
        lowest = 255;
        highest = 0;
        held = 0;
        top_steps = 0;
        decays = 0;
        pulses = 0;
        run_left = 0;
        window_level = 0;
        fast_noise = 1'b1;
        for (int number = 0; number < RANDOM_WINDOWS; number++) begin
            if (run_left == 0) begin
                choice = $unsigned($random(seed)) % 10;
                window_level = choice < 4 ? 2 : (choice < 7 ? 1 : 0);
                run_left = 1 + $unsigned($random(seed)) % LONGEST_RUN;
            end
            run_left--;
            if ($unsigned($random(seed)) % 6 == 0)
                window(window_level, $unsigned($random(seed)) % WINDOW,
                       GUARD_AFTER + ($unsigned($random(seed)) % 880) / 10.0, !HOLD);
            else
                window(window_level);
            if (model_gain < lowest) lowest = model_gain;
            if (model_gain > highest) highest = model_gain;
            if (HOLD) held++;
            if (model.boost == ATTACK_BOOSTS - 1) top_steps++;
            if (model.fall > 1) decays++;
            if (pulsed) pulses++;
        end
        fast_noise = 1'b0;
        $display("seq_bench: random levels: codes %0d to %0d, HOLD high in %0d of %0d windows, top attack step in %0d, grown decay step in %0d, pulses %0d",
                 lowest, highest, held, RANDOM_WINDOWS, top_steps, decays, pulses);
        stop(88.0, "random");
        report_group("random levels");

        $display("seq_bench summary: failures=%0d unknowns=%0d cases=%0d", failures, unknowns, cases);
        $finish;
    end

endmodule
