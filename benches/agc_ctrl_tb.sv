// Gain-control loop controller testbench

`timescale 1ns / 1ps

module agc_ctrl_tb #(
    parameter int WINDOW = 0,
    parameter int CLEAR_CYCLES = 0,
    parameter int MAX_SHIFT = 0,
    parameter int DECAY_WINDOWS = 0,
    parameter int IDLE_WINDOWS = 0,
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
    localparam int LONGEST_TRACK = 40;
    localparam int WIDEST_BAND = 8;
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
    int last_code = 0;
    int shift = 0;
    bit rising = 1'b0;
    bit halving = 1'b0;
    bit streak = 1'b0;
    bit grew = 1'b0;
    int quiet = 0;
    int idle = 0;
    int moved = 0;
    bit pulsed = 1'b0;
    int settle_falls = 0;
    realtime settle_fall_edge = 0.0;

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
        .WINDOW         (WINDOW),
        .CLEAR_CYCLES   (CLEAR_CYCLES),
        .MAX_SHIFT      (MAX_SHIFT),
        .DECAY_WINDOWS  (DECAY_WINDOWS),
        .IDLE_WINDOWS   (IDLE_WINDOWS),
        .SETTLE_CYCLES  (SETTLE_CYCLES),
        .SETTLE_MIN_STEP(SETTLE_MIN_STEP)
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

    // Count the falls of SETTLE, with the CLK edge of the last one
    always @(negedge SETTLE) begin
        if (en_fell) begin
            settle_falls++;
            settle_fall_edge = last_rise;
        end
    end

    // Find the step of a shift, capped at the top step
    function automatic int step_of(input int power);
        return 1 << (power < MAX_SHIFT ? power : MAX_SHIFT);
    endfunction

    // Find the step of move n of a run that reverses the last direction from a one-code step
    // The reversal and the move after it, which only starts the run, are one code each. A run of HIGH
    // windows from reset is such a run, because reset leaves the last direction down.
    function automatic int run_step(input int number);
        return number <= 2 ? 1 : step_of(number - 2);
    endfunction

    function automatic int raised(input int windows);
        int total = 0;
        for (int number = 1; number <= windows; number++) begin
            total += run_step(number);
            if (total > 255) total = 255;
        end
        return total;
    endfunction

    // Tell whether a move in a direction grows the step
    function automatic bit grows(input bit up, input bit from_rising, input bit from_halving,
                                 input bit from_streak);
        return up == from_rising && from_streak && !from_halving;
    endfunction

    // Find the shift of the next move in a direction
    function automatic int next_shift(input bit up, input int from_shift, input bit from_rising,
                                      input bit from_halving, input bit from_streak);
        if (grows(up, from_rising, from_halving, from_streak))
            return from_shift < MAX_SHIFT ? from_shift + 1 : from_shift;
        return from_shift > 0 ? from_shift - 1 : 0;
    endfunction

    function automatic int next_step(input bit up);
        return 1 << next_shift(up, shift, rising, halving, streak);
    endfunction

    // Apply one move to a code and its step state
    // The streak takes the halving flag from before the move, so a halving move starts no run.
    task automatic advance(input bit up, inout int at, inout int at_shift, inout bit at_rising,
                           inout bit at_halving, inout bit at_streak);
        bit same = up == at_rising;
        at_shift = next_shift(up, at_shift, at_rising, at_halving, at_streak);
        at_streak = same && !at_halving;
        at_halving = (at_halving || !same) && at_shift != 0;
        at_rising = up;
        at = up ? at + (1 << at_shift) : at - (1 << at_shift);
        if (at > 255) at = 255;
        if (at < 0) at = 0;
    endtask

    // Apply the flags of one window that steps to the expected state
    // HIGH at 255 and a decay at 0 can't move the code, so they leave the step and the idle count alone.
    task automatic expect_window(input int window_level);
        bit decay = 1'b0;
        last_code = code;
        if (window_level >= 1) begin
            quiet = 0;
        end else begin
            quiet++;
            if (quiet == DECAY_WINDOWS) begin
                decay = 1'b1;
                quiet = 0;
            end
        end
        grew = 1'b0;
        if ((window_level >= 2 || decay) && code != (window_level >= 2 ? 255 : 0)) begin
            grew = grows(window_level >= 2, rising, halving, streak);
            advance(window_level >= 2, code, shift, rising, halving, streak);
            idle = 0;
        end else if (window_level == 1) begin
            if (idle == IDLE_WINDOWS - 1) begin
                shift = 0;
                halving = 1'b0;
                streak = 1'b0;
            end else begin
                idle++;
            end
        end
        moved = (code > last_code) ? code - last_code : last_code - code;
    endtask

    // Check the last move against its nominal step, cut short at 0 or 255
    task automatic expect_move(input int nominal, input string name);
        int room = rising ? 255 - last_code : last_code;
        expect_step(nominal < room ? nominal : room, name);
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
    // Only a growing step pulses, because the halving search lands near the target.
    task automatic expect_code(input string name);
        expect_outputs(code, CLEAR_CYCLES > 1, 1'b1, FAST || grew && moved >= SETTLE_MIN_STEP, name);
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
        shift = 0;
        rising = 1'b0;
        halving = 1'b0;
        streak = 1'b0;
        grew = 1'b0;
        quiet = 0;
        idle = 0;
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
        expect_outputs(0, !mode || CLEAR_CYCLES > 1, mode, 1'b0,
                       $sformatf("%s, first edge after READY", name));
    endtask

    // Check the step state that EN clears, in the RTL alone
    // The ports can't show the idle count, the halving flag or the streak after reset, because the
    // code is at 0 and the last direction down, so the first move is one code up either way. The
    // netlist's register names depend on synthesis, so it is left to the unknown checks there.
    task automatic expect_search_reset(input string name);
`ifndef NETLIST
        check(dut.shift === '0 && dut.rising === 1'b0 && dut.halving === 1'b0 && dut.streak === 1'b0
              && dut.idle === '0,
              $sformatf("%s: shift=%0d rising=%b halving=%b streak=%b idle=%0d with EN low", name, dut.shift,
                        dut.rising, dut.halving, dut.streak, dut.idle));
`endif
    endtask

    // Drop EN at a phase and check the reset at once, then raise FAST as wake_seq would
    // SETTLE is checked before FAST rises, so a pulse that EN failed to clear shows.
    task automatic stop(input realtime phase, input string name);
        at_phase(phase);
        EN = 1'b0;
        READY = 1'b0;
        #SAMPLE_DELAY;
        expect_outputs(0, 1'b1, 1'b0, FAST, $sformatf("%s, EN fall at %0.1f ns", name, phase));
        expect_search_reset($sformatf("%s, EN fall", name));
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
            check(GAIN === earlier && CLEAR === ((step + 1) % WINDOW < CLEAR_CYCLES)
                  && SETTLE === (FAST || pulsed && step < SETTLE_CYCLES),
                  $sformatf("edge into phase %0d: GAIN=%0d CLEAR=%b SETTLE=%b, expected %0d %b %b",
                            (step + 1) % WINDOW, GAIN, CLEAR, SETTLE, earlier,
                            (step + 1) % WINDOW < CLEAR_CYCLES, FAST || pulsed && step < SETTLE_CYCLES));
        end else begin
            change = (GAIN > earlier) ? GAIN - earlier : earlier - GAIN;
            pulsed = change >= SETTLE_MIN_STEP && grows(GAIN > earlier, rising, halving, streak);
            check(CLEAR === (CLEAR_CYCLES > 1) && SETTLE === (FAST || pulsed),
                  $sformatf("code edge from %0d to %0d: CLEAR=%b SETTLE=%b, expected %b %b",
                            earlier, GAIN, CLEAR, SETTLE, CLEAR_CYCLES > 1, FAST || pulsed));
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

    // Take the expected state from the model where the windows are too random to follow
    task automatic follow_model;
        code = model.code;
        shift = model.shift;
        rising = model.rising;
        halving = model.halving;
        streak = model.streak;
        quiet = model.quiet_windows;
        idle = model.idle_windows;
    endtask

    // Run windows at one level and check the code after each
    task automatic run(input int window_level, input int count, input string name);
        for (int number = 1; number <= count; number++) begin
            window(window_level);
            expect_window(window_level);
            expect_code($sformatf("%s, window %0d", name, number));
        end
    endtask

    // Reach a code, with LOW windows wherever the next step would pass it
    // The LOW windows end the search, so the step falls to one code and the run can't pass the target.
    task automatic move_to(input int target, input string name);
        bit up;
        for (int number = 0; number < PLAN_LIMIT && code != target; number++) begin
            up = code < target;
            if (next_step(up) > (up ? target - code : code - target))
                run(1, 1, name);
            else
                run(up ? 2 : 0, 1, name);
        end
        check(code == target, $sformatf("%s: code %0d, not %0d", name, code, target));
    endtask

    // Find the room left where a run of moves after the end of the search is first cut short
    // The end leaves the direction of the last move, so a run that keeps it grows one move sooner.
    task automatic plan_run(input int from, input bit up, input bit from_rising, output int room,
                            output int cut);
        int at = from;
        int at_shift = 0;
        bit at_rising = from_rising;
        bit at_halving = 1'b0;
        bit at_streak = 1'b0;
        int step = 1;
        for (int number = 0; number < PLAN_LIMIT && step <= (up ? 255 - at : at); number++) begin
            advance(up, at, at_shift, at_rising, at_halving, at_streak);
            step = 1 << next_shift(up, at_shift, at_rising, at_halving, at_streak);
        end
        room = up ? 255 - at : at;
        cut = step;
    endtask

    // Run to a rail until a step is cut short with a given room and size, and check that step
    // The run starts from the nearest code that suits, with the search ended there. Its steps are
    // 1, 2, 4 codes and so on if it keeps the direction of the move that reached the start, and
    // 1, 1, 2, 4 codes if it reverses it.
    task automatic cut_at_rail(input bit up, input int least_room, input int most_room, input int least_cut,
                               input string name);
        int start_code = -1;
        int room;
        int cut;

        // Pick the nearest start code that suits, reached by moves towards it
        for (int candidate = 0; candidate <= 255; candidate++) begin
            plan_run(candidate, up, candidate == code ? rising : candidate > code, room, cut);
            if (room >= least_room && room <= most_room && cut >= least_cut
                && (start_code < 0 || (candidate - code) ** 2 < (start_code - code) ** 2))
                start_code = candidate;
        end
        check(start_code >= 0,
              $sformatf("%s: no start code leaves %0d to %0d codes for a step of %0d or more",
                        name, least_room, most_room, least_cut));
        if (start_code < 0) return;
        move_to(start_code, $sformatf("%s, start at %0d", name, start_code));
        run(1, IDLE_WINDOWS, $sformatf("%s, search ended at %0d", name, start_code));

        // Run in whole steps, then take the step that the rail cuts short
        plan_run(code, up, rising, room, cut);
        for (int number = 0; number < PLAN_LIMIT && next_step(up) <= (up ? 255 - code : code); number++)
            run(up ? 2 : 0, up ? 1 : DECAY_WINDOWS, $sformatf("%s, whole steps", name));
        run(up ? 2 : 0, up ? 1 : DECAY_WINDOWS, name);
        expect_step(room, $sformatf("%s, %0d codes of a %0d-code step", name, room, cut));
        check(code == (up ? 255 : 0) && SETTLE === (room >= SETTLE_MIN_STEP),
              $sformatf("%s: GAIN=%0d SETTLE=%b after a step cut to %0d codes", name, GAIN, SETTLE, room));
    endtask

    // Move the code once a window one way, and expect steps of 2^first to 2^last codes
    task automatic expect_steps(input bit up, input int first, input int last, input string name);
        int direction = last >= first ? 1 : -1;
        for (int power = first; power != last + direction; power += direction) begin
            run(up ? 2 : 0, up ? 1 : DECAY_WINDOWS, name);
            expect_move(step_of(power), $sformatf("%s, %0d codes", name, step_of(power)));
        end
    endtask

    // Check the moves that reach a rail and the flags that pin the code there
    // HIGH at 255 and a decay at 0 are no move, so they keep the idle count and the step. The
    // windows that push the code into the rail are HIGH windows at 255 and quiet ones at 0.
    task automatic rail_cases(input bit up);
        string at = up ? "at 255" : "at 0";
        string push = up ? "HIGH" : "decay";
        string pull = up ? "decay" : "HIGH";
        int push_level = up ? 2 : 0;
        int pull_level = up ? 0 : 2;
        int push_windows = up ? 1 : DECAY_WINDOWS;
        int pull_windows = up ? DECAY_WINDOWS : 1;

        // Cut steps short at the rail, and pulse by the codes they really move
        if (1 << MAX_SHIFT > SETTLE_MIN_STEP)
            cut_at_rail(up, SETTLE_MIN_STEP, 255, 0, $sformatf("%s cut %s with a pulse", push, at));
        if (SETTLE_MIN_STEP > 1 && 1 << MAX_SHIFT >= SETTLE_MIN_STEP)
            cut_at_rail(up, 1, SETTLE_MIN_STEP - 1, SETTLE_MIN_STEP,
                        $sformatf("%s cut %s without a pulse", push, at));
        move_to(up ? 255 : 0, $sformatf("%s to the rail %s", push, at));

        // Keep the idle count over a pinned flag
        // The case needs a last step of 4 codes or more, so that a search kept by mistake would
        // reverse with a step of more than one code.
        check(shift >= 2, $sformatf("%s to the rail %s: the last step was %0d codes, too few for the idle count",
                                    push, at, 1 << shift));
        run(1, IDLE_WINDOWS - 1, $sformatf("LOW %s", at));
        run(push_level, up ? 2 : DECAY_WINDOWS, $sformatf("%s %s between LOW windows", push, at));
        expect_step(0, $sformatf("%s %s between LOW windows", push, at));
        run(1, 1, $sformatf("LOW %s after a pinned %s", at, push));
        run(pull_level, pull_windows, $sformatf("%s %s after the end", pull, at));
        expect_move(1, $sformatf("%s %s after the end of the search", pull, at));

        // Keep the step over pinned flags, so the first two moves away move one code each
        run(push_level, push_windows, $sformatf("%s back to the rail %s", push, at));
        expect_move(1, $sformatf("%s back to the rail %s", push, at));
        run(push_level, (MAX_SHIFT + 2) * push_windows, $sformatf("%s %s", push, at));
        expect_step(0, $sformatf("%s %s", push, at));
        for (int number = 1; number <= 3; number++) begin
            run(pull_level, pull_windows, $sformatf("%s after %s %s", pull, push, at));
            expect_move(run_step(number), $sformatf("%s %0d after %s %s", pull, number, push, at));
        end
    endtask

    initial begin
        realtime phase;
        int step;
        int falls;
        realtime last_large;
        int choice;
        int window_level;
        int run_left;
        bit tracking;
        int target;
        int band;
        int lowest;
        int highest;
        int held;
        int top_steps;
        int halvings;
        int ends;
        int rails;
        int pulses;
        int steps;
        int windows;
        bit settle;

        $timeformat(-9, 2, " ns", 0);

        // Refuse to run without the controller's parameters
        if (WINDOW < 3 || CLEAR_CYCLES < 1 || MAX_SHIFT < 1 || DECAY_WINDOWS < 1 || IDLE_WINDOWS < 1
            || SETTLE_CYCLES < 1 || SETTLE_MIN_STEP < 1) begin
            $display("seq_bench: agc_ctrl parameters missing: WINDOW=%0d CLEAR_CYCLES=%0d MAX_SHIFT=%0d DECAY_WINDOWS=%0d IDLE_WINDOWS=%0d SETTLE_CYCLES=%0d SETTLE_MIN_STEP=%0d",
                     WINDOW, CLEAR_CYCLES, MAX_SHIFT, DECAY_WINDOWS, IDLE_WINDOWS, SETTLE_CYCLES, SETTLE_MIN_STEP);
            $finish;
        end
        $display("seq_bench: agc_ctrl with WINDOW=%0d CLEAR_CYCLES=%0d MAX_SHIFT=%0d DECAY_WINDOWS=%0d IDLE_WINDOWS=%0d SETTLE_CYCLES=%0d SETTLE_MIN_STEP=%0d",
                 WINDOW, CLEAR_CYCLES, MAX_SHIFT, DECAY_WINDOWS, IDLE_WINDOWS, SETTLE_CYCLES, SETTLE_MIN_STEP);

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
        expect_search_reset("reset: after the first EN fall");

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

        // Hold the code at 0 until READY, then check CLEAR, the growing step and the pulse on each edge
        // Edge n after READY opens phase n of the window, counted modulo WINDOW, and the code steps
        // on the edge after each window. The run goes on to the first step of SETTLE_MIN_STEP codes,
        // which brings the first pulse. FAST is low through the count in every other case, so that
        // a pulse before READY would show.
        windows = 3;
        while (windows < MAX_SHIFT + 2 && run_step(windows) < SETTLE_MIN_STEP) windows++;
        for (int index = 0; index < EN_PHASES; index++) begin
            phase = phase_of(index);
            cases++;
            stuck = 1'b1;
            HIGH = 1'b1;
            LOW = 1'b1;
            start(1'b1, phase, $sformatf("loop mode, EN rise at %0.1f ns", phase), index % 2);
            stuck = 1'b0;
            level = 2;
            for (int edge_number = 2; edge_number <= windows * WINDOW + 1; edge_number++) begin
                steps = (edge_number - 1) / WINDOW;
                settle = steps >= 3 && (edge_number - 1) % WINDOW < SETTLE_CYCLES
                         && raised(steps) - raised(steps - 1) >= SETTLE_MIN_STEP;
                @(posedge CLK);
                #SAMPLE_DELAY;
                expect_outputs(raised(steps), edge_number % WINDOW < CLEAR_CYCLES, 1'b1, settle,
                               $sformatf("loop mode, EN rise at %0.1f ns, edge %0d after READY",
                                         phase, edge_number));
            end
            // Drop EN within the pulse of the last step
            stop(phase_of((index * 7 + 2) % EN_PHASES), "loop mode");
        end
        report_group("READY and CLEAR");

        // Step 1, 1, 2, 4 codes and so on from reset up to the cap, and pulse only on large steps
        cases++;
        start(1'b1, 40.0, "growth");
        for (int number = 1; number <= MAX_SHIFT + 3; number++) begin
            run(2, 1, "growth");
            expect_move(run_step(number), $sformatf("growth, HIGH window %0d", number));
        end

        // Stay at 255 at the capped step
        for (int number = 0; number < PLAN_LIMIT && code < 255; number++) run(2, 1, "growth to 255");
        run(2, 1, "growth at 255");
        expect_step(0, "growth, HIGH at 255");
        report_group("growth");

        // Halve the step on the reversal and on every decay after it without a pulse, then grow it again
        // The decay that halves the step to one code starts no run, so the next decay is one code too.
        cases++;
        if (DECAY_WINDOWS > 1) begin
            run(0, DECAY_WINDOWS - 1, "reversal, quiet windows");
            expect_step(0, "reversal, quiet windows before the decay");
        end
        run(0, 1, "reversal");
        expect_move(1 << (MAX_SHIFT - 1), "reversal, first decay");
        check(SETTLE === 1'b0, $sformatf("reversal: the halving step of %0d codes pulsed", moved));
        for (int power = MAX_SHIFT - 2; power >= 0; power--) begin
            run(0, DECAY_WINDOWS, "reversal, halving");
            expect_move(1 << power, $sformatf("reversal, halved step %0d", 1 << power));
        end
        for (int power = 0; power <= 2; power++) begin
            run(0, DECAY_WINDOWS, "regrowth");
            expect_move(step_of(power), $sformatf("regrowth, decay %0d after the search", power + 1));
        end
        report_group("reversal");

        // Restart the quiet count on LOW and on HIGH, and grow the decay step from one code
        cases++;
        run(1, IDLE_WINDOWS, "quiet count, LOW ending the search");
        if (DECAY_WINDOWS > 1) begin
            run(0, DECAY_WINDOWS - 1, "quiet count restarted by LOW");
            expect_step(0, "quiet count restarted by LOW");
            run(1, 1, "quiet count, second LOW");
            run(0, DECAY_WINDOWS - 1, "quiet count restarted by LOW again");
            expect_step(0, "quiet count restarted by LOW again");
        end
        run(0, 1, "decay after LOW");
        expect_step(1, "decay after LOW, the search ended");
        run(2, 1, "HIGH after the decay");
        expect_step(1, "HIGH after the decay, a reversal from one code");
        if (DECAY_WINDOWS > 1) begin
            run(0, DECAY_WINDOWS - 1, "quiet count restarted by HIGH");
            expect_step(0, "quiet count restarted by HIGH");
        end
        run(0, 1, "decay after HIGH");
        expect_step(1, "decay after HIGH, a reversal from one code");
        for (int number = 1; number <= MAX_SHIFT + 2; number++) begin
            run(0, DECAY_WINDOWS, "decay growth");
            expect_move(run_step(number + 1), $sformatf("decay growth, decay %0d", number));
        end

        // Never decay on quiet windows between LOW windows
        for (int number = 0; number < 3 && DECAY_WINDOWS > 1; number++) begin
            run(1, 1, "LOW between quiet windows");
            run(0, DECAY_WINDOWS - 1, "quiet windows between LOW windows");
            expect_step(0, "quiet windows between LOW windows");
        end
        report_group("decay");

        // Halve the step on moves in both directions after a reversal, until one code
        cases++;
        stop(37.0, "alternating search");
        start(1'b1, 63.0, "alternating search");
        run(2, MAX_SHIFT + 2, "alternating search, growth");
        expect_move(1 << MAX_SHIFT, "alternating search, top step");
        for (int power = MAX_SHIFT - 1; power >= 0; power--) begin
            if ((MAX_SHIFT - power) % 2 == 1) run(0, DECAY_WINDOWS, "alternating search, decay");
            else                              run(2, 1, "alternating search, HIGH");
            expect_move(1 << power, $sformatf("alternating search, halved step %0d", 1 << power));
        end

        // Grow again once the search is back at one code, after one more move of one code
        expect_steps(rising, 0, 2, "alternating search, regrowth");
        report_group("alternating search");

        // Start no run on the halving move that reaches one code, in either direction
        // That move and the next one go the same way, yet the next one is one code too. It starts the
        // run, so the move after it grows.
        cases++;
        stop(46.0, "halving move");
        start(1'b1, 58.0, "halving move");
        for (int number = 1; number <= 5; number++) begin
            run(2, 1, "halving move, HIGH growth");
            expect_move(run_step(number), $sformatf("halving move, HIGH %0d", number));
        end
        expect_steps(1'b0, 2, 0, "halving move, decay search");
        expect_steps(1'b0, 0, 2, "halving move, decays after it");
        expect_steps(1'b1, 1, 0, "halving move, HIGH search");
        expect_steps(1'b1, 0, 2, "halving move, HIGH after it");
        report_group("halving move");

        // Keep the search over fewer than IDLE_WINDOWS windows inside the thresholds
        cases++;
        stop(81.0, "idle count");
        start(1'b1, 14.0, "idle count");
        run(2, MAX_SHIFT + 2, "idle count, growth");
        run(1, IDLE_WINDOWS - 1, "idle count, LOW short of the end");
        run(0, DECAY_WINDOWS, "idle count, reversal");
        expect_move(step_of(MAX_SHIFT - 1), "idle count, reversal after LOW short of the end");

        // End it on IDLE_WINDOWS of them, then take one code in either direction and grow again
        // The end keeps the last direction, so decays after a decay grow from the second move, and HIGH
        // windows after it from the third.
        run(1, IDLE_WINDOWS, "idle count, search ended in a halving");
        for (int power = 0; power <= 2; power++) begin
            run(0, DECAY_WINDOWS, "idle count, decay after the end");
            expect_move(step_of(power), $sformatf("idle count, decay %0d after the end", power + 1));
        end
        run(1, IDLE_WINDOWS, "idle count, search ended before a reversal");
        for (int number = 1; number <= 4; number++) begin
            run(2, 1, "idle count, HIGH after the end");
            expect_move(run_step(number), $sformatf("idle count, HIGH %0d after the end", number));
        end

        // Keep the count over quiet windows short of a decay
        if (DECAY_WINDOWS > 1) begin
            run(1, IDLE_WINDOWS - 1, "idle count, LOW before quiet windows");
            run(0, DECAY_WINDOWS - 1, "idle count, quiet windows");
            run(1, 1, "idle count, LOW after quiet windows");
            run(2, 1, "idle count, HIGH after quiet windows");
            expect_move(1, "idle count, HIGH after quiet windows between LOW windows");
            run(2, 2, "idle count, growth after quiet windows");
        end

        // Restart the count on every move
        for (int number = 0; number < 2; number++) begin
            run(1, IDLE_WINDOWS - 1, "idle count, LOW before a move");
            run(2, 1, "idle count, HIGH after LOW");
            expect_move(step_of(3 + number),
                        $sformatf("idle count, HIGH %0d with LOW short of the end before it", number + 1));
        end

        // Leave the count alone in windows frozen by HOLD
        // HOLD raised in phase 1 freezes that window, and dropped there frees it. Dropped in the
        // last phase, it frees the window after.
        run(1, IDLE_WINDOWS - 1, "idle count, LOW before HIGH under HOLD");
        window(2, 1, 30.0, 1'b1);
        expect_held();
        expect_code("idle count, HIGH under HOLD");
        window(1, 1, 64.5, 1'b0);
        expect_window(1);
        expect_code("idle count, LOW as HOLD falls");
        run(0, DECAY_WINDOWS, "idle count, decay after HIGH under HOLD");
        expect_move(1, "idle count, decay after HIGH under HOLD, the search ended");
        run(0, 3 * DECAY_WINDOWS, "idle count, decay growth");
        window(1, 1, 30.0, 1'b1);
        expect_held();
        expect_code("idle count, LOW under HOLD");
        window(1, WINDOW - 1, 17.7, 1'b0);
        expect_held();
        expect_code("idle count, LOW as HOLD falls a window late");
        run(1, IDLE_WINDOWS - 1, "idle count, LOW after HOLD");
        run(0, DECAY_WINDOWS, "idle count, decay after LOW under HOLD");
        expect_move(step_of(3), "idle count, decay after LOW under HOLD, the search kept");

        // Clear the count in power-down
        run(1, IDLE_WINDOWS - 1, "idle count, LOW before EN falls");
        stop(23.0, "idle count, LOW short of the end");
        report_group("idle count");

        // Leave the step alone on decays at 0 from reset, so the first two HIGH windows move one code
        cases++;
        start(1'b1, 35.0, "decays at 0 from reset");
        run(0, (MAX_SHIFT + 2) * DECAY_WINDOWS, "decays at 0 from reset");
        expect_step(0, "decays at 0 from reset");
        for (int number = 1; number <= 3; number++) begin
            run(2, 1, "HIGH after decays at 0 from reset");
            expect_move(run_step(number), $sformatf("HIGH %0d after decays at 0 from reset", number));
        end

        rail_cases(1'b0);
        report_group("decay to 0");

        // Saturate at 255
        cases++;
        rail_cases(1'b1);
        report_group("saturation");

        // Hold the pulse through a run of large steps, and release it SETTLE_CYCLES cycles after the last
        cases++;
        stop(52.0, "pulse run");
        start(1'b1, 29.0, "pulse run");
        for (int number = 0; number <= MAX_SHIFT && next_step(1'b1) < SETTLE_MIN_STEP; number++)
            run(2, 1, "pulse run, small steps");
        falls = settle_falls;
        for (int number = 1; number <= 4; number++) begin
            run(2, 1, "pulse run");
            check(moved >= SETTLE_MIN_STEP && SETTLE === 1'b1,
                  $sformatf("pulse run: step %0d of %0d codes, SETTLE=%b", number, moved, SETTLE));
        end
        last_large = last_rise;
        check(settle_falls - falls == (SETTLE_CYCLES == WINDOW ? 0 : 3),
              $sformatf("pulse run: SETTLE fell %0d times in four large steps", settle_falls - falls));
        run(1, 1, "pulse run, release");
        check(settle_falls - falls == (SETTLE_CYCLES == WINDOW ? 1 : 4)
              && settle_fall_edge - last_large == SETTLE_CYCLES * PERIOD,
              $sformatf("pulse run: SETTLE released %0.1f ns after the last large step, expected %0.1f ns",
                        settle_fall_edge - last_large, SETTLE_CYCLES * PERIOD));
        report_group("pulse run");

        // Freeze the code with HOLD raised and dropped at several phases
        cases++;
        move_to(40, "move before HOLD");
        run(1, IDLE_WINDOWS, "LOW before HOLD");
        run(2, 3, "HIGH windows before HOLD");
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
        expect_code("HIGH after HOLD");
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
        expect_code("HIGH after HOLD dropped in phase 0");
        report_group("HOLD");

        // Keep the step across windows frozen by HOLD, and issue no pulse under HOLD
        // HOLD raised in phase 0 freezes the next window, and dropped there frees the one after.
        cases++;
        run(1, IDLE_WINDOWS, "step across HOLD, LOW");
        run(2, 2, "step across HOLD, HIGH windows before HOLD");
        window(2, 0, 30.0, 1'b1);
        expect_window(2);
        expect_code("step across HOLD, HIGH window before HOLD");
        step = 2 * moved < 1 << MAX_SHIFT ? 2 * moved : 1 << MAX_SHIFT;
        window(2);
        expect_held();
        expect_code("step across HOLD, HIGH window under HOLD");
        window(0);
        window(1, 0, 30.0, 1'b0);
        expect_held();
        expect_code("step across HOLD, quiet and LOW windows under HOLD");
        window(2);
        expect_window(2);
        expect_move(step, "step across HOLD, HIGH window after HOLD");
        report_group("step across HOLD");

        // Arm the flags from phase CLEAR_CYCLES to the window's last edge, and clear them before
        cases++;
        move_to(60, "move before single flags");
        run(1, IDLE_WINDOWS, "LOW before single flags");
        peak_window(2, CLEAR_CYCLES - 1, PERIOD - GUARD_BEFORE);
        expect_window(0);
        expect_code("HIGH set just before CLEAR falls");
        peak_window(2, CLEAR_CYCLES, GUARD_AFTER);
        expect_window(2);
        expect_code("HIGH set just after CLEAR falls");
        peak_window(2, 1, 50.0);
        expect_window(CLEAR_CYCLES > 1 ? 0 : 2);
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
        peak_window(1, WINDOW - 1, 50.0);
        expect_window(1);
        expect_code("LOW set in the window's last phase");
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

        // Pass FAST through SETTLE around the pulse
        cases++;
        start(1'b1, 27.0, "FAST");
        for (int number = 0; number <= MAX_SHIFT && next_step(1'b1) < SETTLE_MIN_STEP; number++)
            run(2, 1, "FAST, small steps");
        run(2, 1, "pulse before FAST");
        window(2, -1, 0.0, 1'b0, 1, 30.0, 1'b1);
        expect_window(2);
        expect_code("FAST raised within the pulse");
        window(2, -1, 0.0, 1'b0, 1, 30.0, 1'b0);
        expect_window(2);
        expect_code("FAST dropped within the pulse");
        run(1, IDLE_WINDOWS - 1, "FAST, LOW after the pulse");
        window(1, -1, 0.0, 1'b0, WINDOW - 1, 60.0, 1'b1);
        expect_window(1);
        expect_code("FAST raised after the pulse");
        window(2, -1, 0.0, 1'b0, 1, 20.0, 1'b0);
        expect_window(2);
        expect_step(1, "FAST dropped before a step of one code");
        stop(61.0, "FAST");
        report_group("FAST and the pulse");

        // Run random runs of levels, HOLD and FAST against the model
        // Half the runs follow a target code as the loop would, so the search and its end are
        // reached often, and the other half hold one level.
        cases++;
        start(1'b1, 44.0, "random");
        window(2);
        follow_model();
        lowest = 255;
        highest = 0;
        held = 0;
        top_steps = 0;
        halvings = 0;
        ends = model.search_ends;
        rails = 0;
        pulses = 0;
        run_left = 0;
        window_level = 0;
        tracking = 1'b0;
        target = 0;
        band = 0;
        fast_noise = 1'b1;
        for (int number = 0; number < RANDOM_WINDOWS; number++) begin
            if (run_left == 0) begin
                tracking = $unsigned($random(seed)) % 2;
                if (tracking) begin
                    target = $unsigned($random(seed)) % 256;
                    band = $unsigned($random(seed)) % WIDEST_BAND;
                    run_left = 1 + $unsigned($random(seed)) % LONGEST_TRACK;
                end else begin
                    choice = $unsigned($random(seed)) % 10;
                    window_level = choice < 4 ? 2 : (choice < 7 ? 1 : 0);
                    run_left = 1 + $unsigned($random(seed)) % LONGEST_RUN;
                end
            end
            run_left--;

            // Set HIGH below the target and LOW within the band above it, and drop a peak now and then
            if (tracking) begin
                window_level = model_gain < target ? 2 : (model_gain <= target + band ? 1 : 0);
                if (window_level > 0 && $unsigned($random(seed)) % 8 == 0) window_level--;
            end

            if (model_gain == 0 || model_gain == 255) rails++;
            if ($unsigned($random(seed)) % 6 == 0)
                window(window_level, $unsigned($random(seed)) % WINDOW,
                       GUARD_AFTER + ($unsigned($random(seed)) % 880) / 10.0, !HOLD);
            else
                window(window_level);
            follow_model();
            if (model_gain < lowest) lowest = model_gain;
            if (model_gain > highest) highest = model_gain;
            if (HOLD) held++;
            if (model.shift == MAX_SHIFT) top_steps++;
            if (model.halving && model.shift != 0) halvings++;
            if (pulsed) pulses++;
        end
        fast_noise = 1'b0;
        ends = model.search_ends - ends;
        $display("seq_bench: random levels: codes %0d to %0d, HOLD high in %0d of %0d windows, top step in %0d, halving in %0d, search ends %0d, at 0 or 255 in %0d, pulses %0d",
                 lowest, highest, held, RANDOM_WINDOWS, top_steps, halvings, ends, rails, pulses);
        stop(88.0, "random");
        report_group("random levels");

        $display("seq_bench summary: failures=%0d unknowns=%0d cases=%0d", failures, unknowns, cases);
        $finish;
    end

endmodule
