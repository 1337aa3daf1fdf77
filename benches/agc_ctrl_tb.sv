// Gain-control loop controller testbench

`timescale 1ns / 1ps

module agc_ctrl_tb #(
    parameter int WINDOW = 0,
    parameter int ATTACK_BOOSTS = 0,
    parameter int DECAY_WINDOWS = 0
);

    localparam realtime PERIOD = 100.0;
    localparam realtime SETTLE = 2.0;
    localparam realtime PEAK_PERIOD = 61.8;
    localparam realtime GUARD_AFTER = 3.0;
    localparam realtime GUARD_BEFORE = 1.0;
    localparam int READY_EDGE = 17;
    localparam int EN_PHASES = 12;
    localparam int RANDOM_WINDOWS = 400;
    localparam int SEED = 7;
    localparam int CYCLE_LIMIT = 20000;
    localparam int REPORT_LIMIT = 20;

    logic CLK = 1'b0;
    logic EN = 1'b1;
    logic READY = 1'b0;
    logic AGC = 1'b1;
    logic HOLD = 1'b0;
    logic HIGH = 1'b0;
    logic LOW = 1'b0;
    wire [7:0] GAIN, model_gain;
    wire CLEAR, LOOP, model_clear, model_loop;

    int failures = 0;
    int unknowns = 0;
    int cases = 0;
    bit en_fell = 1'b0;
    bit compare_model = 1'b0;
    realtime last_rise = 0.0;
    int level = 0;
    bit stuck = 1'b0;
    int seed = SEED;
    int boost = 0;

`ifdef NETLIST
    agc_ctrl dut (
        .CLK      (CLK),
        .EN       (EN),
        .READY    (READY),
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
        .LOOP     (LOOP)
    );
`else
    agc_ctrl dut (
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
`endif

    agc_ctrl_model #(
        .WINDOW       (WINDOW),
        .ATTACK_BOOSTS(ATTACK_BOOSTS),
        .DECAY_WINDOWS(DECAY_WINDOWS)
    ) model (
        .CLK  (CLK),
        .EN   (EN),
        .READY(READY),
        .AGC  (AGC),
        .HOLD (HOLD),
        .HIGH (HIGH),
        .LOW  (LOW),
        .GAIN (model_gain),
        .CLEAR(model_clear),
        .LOOP (model_loop)
    );

    always #(PERIOD / 2) CLK = !CLK;

    always @(posedge CLK) last_rise = $realtime;

    // Log the first few faults and count all of them
    task automatic fail(input string message);
        failures++;
        if (failures + unknowns <= REPORT_LIMIT)
            $display("seq_bench: FAIL at %0t: %s", $realtime, message);
    endtask

    task automatic check(input bit condition, input string message);
        if (!condition) fail(message);
    endtask

    // Check the outputs after an event has settled
    task automatic sample(input string event_name);
        if (!en_fell) return;
        // Test each output alone, because Icarus reports every concatenation as unknown
        if ($isunknown(GAIN) || $isunknown(CLEAR) || $isunknown(LOOP)) begin
            unknowns++;
            if (failures + unknowns <= REPORT_LIMIT)
                $display("seq_bench: UNKNOWN at %0t after %s: GAIN=%b CLEAR=%b LOOP=%b",
                         $realtime, event_name, GAIN, CLEAR, LOOP);
            return;
        end
        if (compare_model)
            check(GAIN === model_gain && CLEAR === model_clear && LOOP === model_loop,
                  $sformatf("after %s: GAIN=%0d CLEAR=%b LOOP=%b, model GAIN=%0d CLEAR=%b LOOP=%b",
                            event_name, GAIN, CLEAR, LOOP, model_gain, model_clear, model_loop));
    endtask

    // Sample at every edge of CLK and EN
    always @(posedge CLK) begin #SETTLE; sample("CLK rise"); end
    always @(negedge CLK) begin #SETTLE; sample("CLK fall"); end
    always @(posedge EN)  begin #SETTLE; sample("EN rise"); end
    always @(negedge EN)  begin #SETTLE; sample("EN fall"); end

    // Expect the registers to move only just after a rising CLK edge or with EN low
    always @(GAIN or CLEAR) begin
        if (en_fell && EN === 1'b1 && $realtime - last_rise > SETTLE)
            fail($sformatf("GAIN=%0d CLEAR=%b moved %0.1f ns after the last rising CLK edge",
                           GAIN, CLEAR, $realtime - last_rise));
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

    task automatic at_phase(input realtime phase);
        @(posedge CLK);
        #(phase);
    endtask

    // EN moves 3 ns or more from either CLK edge, so that every sample sees one event settled
    function automatic realtime phase_of(input int index);
        return 3.0 + 7.0 * (index % 6) + 50.0 * ((index / 6) % 2);
    endfunction

    // Find the code after a run of HIGH windows from the present boost
    function automatic int raised(input int code, input int windows);
        int step = 1 << boost;
        for (int number = 0; number < windows; number++) begin
            code = (code + step > 255) ? 255 : code + step;
            if (step < 1 << (ATTACK_BOOSTS - 1)) step *= 2;
        end
        return code;
    endfunction

    task automatic attack(inout int code);
        code = raised(code, 1);
        if (boost < ATTACK_BOOSTS - 1) boost++;
    endtask

    task automatic expect_outputs(input int gain, input bit clear, input bit loop, input string name);
        check(GAIN === gain[7:0] && CLEAR === clear && LOOP === loop,
              $sformatf("%s: GAIN=%0d CLEAR=%b LOOP=%b, expected %0d %b %b",
                        name, GAIN, CLEAR, LOOP, gain, clear, loop));
    endtask

    // Raise EN at a phase, and READY after the sequencer's count as wake_seq would
    // The task ends on the first edge after READY, which opens phase 1, where every window run starts.
    task automatic start(input bit mode, input realtime phase, input string name);
        AGC = mode;
        boost = 0;
        at_phase(phase);
        EN = 1'b1;
        #SETTLE;
        expect_outputs(0, 1'b1, mode, $sformatf("%s, EN rise", name));
        for (int edge_number = 1; edge_number <= READY_EDGE; edge_number++) begin
            @(posedge CLK);
            #SETTLE;
            expect_outputs(0, 1'b1, mode, $sformatf("%s, edge %0d before READY", name, edge_number));
        end
        READY = 1'b1;
        @(posedge CLK);
        #SETTLE;
        expect_outputs(0, 1'b1, mode, $sformatf("%s, first edge after READY", name));
    endtask

    // Drop EN at a phase and check the reset at once
    task automatic stop(input realtime phase, input string name);
        at_phase(phase);
        EN = 1'b0;
        READY = 1'b0;
        #SETTLE;
        expect_outputs(0, 1'b1, 1'b0, $sformatf("%s, EN fall at %0.1f ns", name, phase));
        level = 0;
        HOLD = 1'b0;
        repeat (2) @(posedge CLK);
    endtask

    // Run one window at a level from phase 1, and change HOLD in the cycle of a given phase
    // The run ends on the edge that steps the code from its flags, after phase 0 of the next window,
    // so HOLD changed in that phase 0 acts a window late.
    task automatic window(input int window_level, input int hold_cycle = -1,
                          input realtime hold_time = 0.0, input bit hold_value = 1'b0);
        level = window_level;
        for (int step = 1; step <= WINDOW; step++) begin
            if (step % WINDOW == hold_cycle) begin
                #(hold_time - SETTLE);
                HOLD = hold_value;
            end
            @(posedge CLK);
            #SETTLE;
        end
    endtask

    // Run one window without a tone, and trip the detector once in the cycle of a given phase
    task automatic peak_window(input int peak_level, input int peak_cycle, input realtime peak_time);
        level = 0;
        for (int step = 1; step <= WINDOW; step++) begin
            if (step % WINDOW == peak_cycle) begin
                #(peak_time - SETTLE);
                trip(peak_level);
            end
            @(posedge CLK);
            #SETTLE;
        end
    endtask

    // Run windows at one level and check the code after each
    task automatic windows(input int window_level, input int count, inout int code,
                           input int step_every, input int step, input string name);
        for (int number = 1; number <= count; number++) begin
            window(window_level);
            if (window_level < 2) boost = 0;
            if (step_every > 0 && number % step_every == 0) begin
                if (step > 0) attack(code);
                else if (code > 0) code--;
            end
            expect_outputs(code, 1'b1, 1'b1, $sformatf("%s, window %0d", name, number));
        end
    endtask

    task automatic expect_code(input int gain, input string name);
        expect_outputs(gain, 1'b1, 1'b1, name);
    endtask

    task automatic report_group(input string group);
        $display("seq_bench: %s: %0d cases so far, failures=%0d unknowns=%0d",
                 group, cases, failures, unknowns);
    endtask

    // Stop at the cycle limit
    initial begin
        repeat (CYCLE_LIMIT) @(posedge CLK);
        $display("seq_bench: cycle limit of %0d reached before the last case", CYCLE_LIMIT);
        $finish;
    end

    initial begin
        realtime phase;
        int code;
        int top_windows;
        int choice;
        int window_level;
        int lowest;
        int highest;
        int held;
        int top_step;
        int decay_codes;
        int top_steps;

        $timeformat(-9, 2, " ns", 0);

        // Refuse to run without the controller's parameters
        if (WINDOW < 3 || ATTACK_BOOSTS < 1 || DECAY_WINDOWS < 1) begin
            $display("seq_bench: agc_ctrl parameters missing: WINDOW=%0d ATTACK_BOOSTS=%0d DECAY_WINDOWS=%0d",
                     WINDOW, ATTACK_BOOSTS, DECAY_WINDOWS);
            $finish;
        end
        $display("seq_bench: agc_ctrl with WINDOW=%0d ATTACK_BOOSTS=%0d DECAY_WINDOWS=%0d",
                 WINDOW, ATTACK_BOOSTS, DECAY_WINDOWS);

        // Start with EN high and every register unknown
        repeat (4) @(posedge CLK);
        at_phase(25.0);
        // CLEAR can resolve early, because unknown clock edges with READY low load it high
        check($isunknown(GAIN) && $isunknown(LOOP),
              $sformatf("reset: GAIN=%b LOOP=%b before the first EN fall, not unknown", GAIN, LOOP));
        EN = 1'b0;
        en_fell = 1'b1;
        compare_model = 1'b1;
        cases++;
        #SETTLE;
        expect_outputs(0, 1'b1, 1'b0, "reset: after the first EN fall");
        repeat (3) @(posedge CLK);
        report_group("reset");

        // Stay idle in VCTRL mode with the flags stuck high, and ignore AGC while EN is high
        for (int index = 0; index < EN_PHASES; index++) begin
            phase = phase_of(index);
            cases++;
            stuck = 1'b1;
            HIGH = 1'b1;
            LOW = 1'b1;
            start(1'b0, phase, $sformatf("VCTRL mode, EN rise at %0.1f ns", phase));
            at_phase(phase_of(EN_PHASES - 1 - index));
            AGC = 1'b1;
            repeat (3 * WINDOW) begin
                @(posedge CLK);
                #SETTLE;
                expect_outputs(0, 1'b1, 1'b0, $sformatf("VCTRL mode, AGC high at %0.1f ns", phase));
            end
            stop(phase_of((index * 5 + 3) % EN_PHASES), "VCTRL mode");
            stuck = 1'b0;
        end
        report_group("VCTRL mode");

        // Hold the code at 0 until READY, then check CLEAR and the attack on each edge
        // Edge n after READY opens phase n of the window, counted modulo WINDOW, and the code steps
        // on the edge after each window.
        for (int index = 0; index < EN_PHASES; index++) begin
            phase = phase_of(index);
            cases++;
            stuck = 1'b1;
            HIGH = 1'b1;
            LOW = 1'b1;
            start(1'b1, phase, $sformatf("loop mode, EN rise at %0.1f ns", phase));
            stuck = 1'b0;
            level = 2;
            for (int edge_number = 2; edge_number <= 3 * WINDOW + 1; edge_number++) begin
                @(posedge CLK);
                #SETTLE;
                expect_outputs(raised(0, (edge_number - 1) / WINDOW), edge_number % WINDOW < 2, 1'b1,
                               $sformatf("loop mode, EN rise at %0.1f ns, edge %0d after READY",
                                         phase, edge_number));
            end
            stop(phase_of((index * 7 + 2) % EN_PHASES), "loop mode");
        end
        report_group("READY and CLEAR");

        // Attack to the top and stay there
        cases++;
        start(1'b1, 40.0, "attack");
        for (top_windows = 1; top_windows < 255 && raised(0, top_windows) < 255; top_windows++);
        window(0);
        expect_code(0, "attack, saturation at 0");
        code = 0;
        windows(2, top_windows + 2, code, 1, 1, "attack");
        report_group("attack");

        // Decay from the top, and restart the quiet count on a flag
        cases++;
        for (int number = 0; number < 2 * DECAY_WINDOWS; number++) window(0);
        boost = 0;
        code -= 2;
        expect_code(code, "decay by two");
        window(2);
        attack(code);
        expect_code(code, "attack from an odd code");
        for (int number = 0; number < DECAY_WINDOWS - 1; number++) window(0);
        window(1);
        boost = 0;
        for (int number = 0; number < DECAY_WINDOWS - 1; number++) window(0);
        expect_code(code, "quiet count restarted by LOW");
        window(0);
        code--;
        expect_code(code, "decay after the restart by LOW");
        for (int number = 0; number < DECAY_WINDOWS - 1; number++) window(0);
        window(2);
        attack(code);
        for (int number = 0; number < DECAY_WINDOWS - 1; number++) window(0);
        expect_code(code, "quiet count restarted by HIGH");
        window(0);
        boost = 0;
        code--;
        expect_code(code, "decay after the restart by HIGH");
        report_group("decay steps");

        // Decay to the bottom and stay there
        cases++;
        windows(0, DECAY_WINDOWS * (code + 2), code, DECAY_WINDOWS, -1, "decay");
        report_group("decay to 0");

        // Freeze the code with HOLD raised and dropped at several phases
        cases++;
        windows(2, 12, code, 1, 1, "attack before HOLD");
        window(2, 0, 30.0, 1'b1);
        attack(code);
        expect_code(code, "HOLD raised in the first CLEAR cycle, a window late");
        for (int number = 0; number < 3; number++) begin
            window(2);
            expect_code(code, $sformatf("HOLD against HIGH, window %0d", number + 1));
        end
        for (int number = 0; number < 2 * DECAY_WINDOWS + 1; number++) begin
            window(number % 2);
            expect_code(code, $sformatf("HOLD against quiet windows, window %0d", number + 1));
        end
        window(2, 1, 64.5, 1'b0);
        attack(code);
        expect_code(code, "HOLD dropped in the second CLEAR cycle");
        window(2, 1, 30.0, 1'b1);
        expect_code(code, "HOLD raised in the second CLEAR cycle");
        window(2, WINDOW - 2, 64.5, 1'b0);
        attack(code);
        expect_code(code, "HOLD dropped in the next to last cycle");
        window(2, WINDOW - 2, 81.3, 1'b1);
        expect_code(code, "HOLD raised in the next to last cycle");
        window(2, WINDOW - 1, 17.7, 1'b0);
        expect_code(code, "HOLD dropped in the last cycle, a window late");
        window(2);
        attack(code);
        expect_code(code, "attack after HOLD");
        window(2, WINDOW - 1, 40.0, 1'b1);
        attack(code);
        expect_code(code, "HOLD raised in the last cycle, a window late");
        window(2);
        expect_code(code, "HOLD against HIGH after a late rise");
        window(2, 0, 50.0, 1'b0);
        expect_code(code, "HOLD dropped in the first CLEAR cycle, a window late");
        window(2);
        attack(code);
        expect_code(code, "attack after HOLD dropped in the first CLEAR cycle");
        report_group("HOLD");

        // Act on a flag set just before the window's last edge, and on none set while CLEAR is high
        // A quiet window decays the code once DECAY_WINDOWS of them have passed since the last flag.
        cases++;
        window(2);
        attack(code);
        expect_code(code, "attack before single flags");
        peak_window(2, 1, 50.0);
        boost = 0;
        expect_code(code - 1 / DECAY_WINDOWS, "HIGH set in the second CLEAR cycle");
        peak_window(2, 0, GUARD_AFTER);
        expect_code(code - 2 / DECAY_WINDOWS, "quiet window before HIGH in the first CLEAR cycle");
        window(0);
        code -= 3 / DECAY_WINDOWS;
        expect_code(code, "HIGH set in the first CLEAR cycle, just after the last edge");
        peak_window(2, WINDOW - 1, PERIOD - GUARD_BEFORE);
        attack(code);
        expect_code(code, "HIGH set just before the window's last edge");
        peak_window(2, 2, GUARD_AFTER);
        attack(code);
        expect_code(code, "HIGH set just after CLEAR falls");
        report_group("flags against CLEAR");

        // Keep the loop mode when AGC falls while EN is high
        cases++;
        #50.0;
        AGC = 1'b0;
        window(2);
        window(2);
        expect_code(raised(code, 2), "AGC low while EN is high");
        stop(33.0, "AGC low while EN is high");
        start(1'b0, 71.0, "VCTRL mode after AGC fell");
        repeat (3 * WINDOW) begin
            @(posedge CLK);
            #SETTLE;
            expect_outputs(0, 1'b1, 1'b0, "VCTRL mode after AGC fell");
        end
        stop(12.0, "VCTRL mode after AGC fell");
        report_group("AGC while EN is high");

        // Double the attack step in a run of HIGH windows, up to its top
        cases++;
        start(1'b1, 27.0, "boost");
        code = 0;
        for (int number = 0; number < ATTACK_BOOSTS + 1; number++) begin
            window(2);
            code += 1 << (number < ATTACK_BOOSTS ? number : ATTACK_BOOSTS - 1);
            expect_code(code, $sformatf("boost, HIGH window %0d in a row", number + 1));
        end

        // Restart the step at one code after a single window without HIGH
        cases++;
        window(1);
        expect_code(code, "boost, LOW window");
        window(2);
        code++;
        expect_code(code, "boost, HIGH window after a LOW window");
        for (int number = 0; number < DECAY_WINDOWS; number++) window(0);
        code--;
        expect_code(code, "boost, decay");
        window(2);
        code++;
        expect_code(code, "boost, HIGH window after a decay");
        if (ATTACK_BOOSTS > 1) boost = 1;

        // Keep the step across windows frozen by HOLD
        // HOLD raised in phase 0 freezes the next window, and dropped there frees the one after.
        cases++;
        window(2, 0, 30.0, 1'b1);
        attack(code);
        expect_code(code, "boost, HIGH window before HOLD");
        window(0);
        window(1, 0, 30.0, 1'b0);
        expect_code(code, "boost, quiet and LOW windows under HOLD");
        window(2);
        attack(code);
        expect_code(code, "boost, HIGH window after HOLD");

        // Saturate at 255 from 250 with the step at its top
        // Restart the step and decay first to the code from which a run of HIGH windows meets 250 exactly.
        cases++;
        top_step = 1 << (ATTACK_BOOSTS - 1);
        window(1);
        boost = 0;
        expect_code(code, "boost, LOW window before the run to 250");
        decay_codes = ((code - (250 - top_step + 1)) % top_step + top_step) % top_step;
        windows(0, DECAY_WINDOWS * decay_codes, code, DECAY_WINDOWS, -1,
                "boost, decay before the run to 250");
        windows(2, ATTACK_BOOSTS - 1 + (250 - code - top_step + 1) / top_step, code, 1, 1,
                "boost, run to 250");
        expect_code(250, "boost, 250 reached");
        window(2);
        code = 250 + top_step > 255 ? 255 : 250 + top_step;
        expect_code(code, "boost, saturation from 250");
        windows(2, 2, code, 1, 1, "boost, saturation at 255");
        stop(61.0, "boost");
        report_group("boost");

        // Run random levels and HOLD against the model
        cases++;
        start(1'b1, 44.0, "random");
        window(2);
        lowest = 255;
        highest = 0;
        held = 0;
        top_steps = 0;
        for (int number = 0; number < RANDOM_WINDOWS; number++) begin
            choice = $unsigned($random(seed)) % 8;
            window_level = choice < 4 ? 2 : (choice < 6 ? 1 : 0);
            if ($unsigned($random(seed)) % 4 == 0)
                window(window_level, $unsigned($random(seed)) % WINDOW,
                       GUARD_AFTER + ($unsigned($random(seed)) % 880) / 10.0, !HOLD);
            else
                window(window_level);
            if (model_gain < lowest) lowest = model_gain;
            if (model_gain > highest) highest = model_gain;
            if (HOLD) held++;
            if (model.boost == ATTACK_BOOSTS - 1) top_steps++;
        end
        $display("seq_bench: random levels: codes %0d to %0d, HOLD high in %0d of %0d windows, top step in %0d",
                 lowest, highest, held, RANDOM_WINDOWS, top_steps);
        stop(88.0, "random");
        report_group("random levels");

        $display("seq_bench summary: failures=%0d unknowns=%0d cases=%0d", failures, unknowns, cases);
        $finish;
    end

endmodule
