// Wake-up sequencer testbench

`timescale 1ns / 1ps

module wake_seq_tb;

    localparam realtime PERIOD = 100.0;
    localparam realtime SAMPLE_DELAY = 2.0;
    localparam int PHASES = 46;
    localparam int WATCH_EDGES = 20;
    localparam int HOLD_EDGES = 8;
    localparam int CYCLE_LIMIT = 10000;
    localparam int REPORT_LIMIT = 20;

    logic CLK = 1'b0;
    logic EN = 1'b1;
    wire FAST, READY;
    wire model_fast, model_ready;

    wake_seq dut (
        .CLK  (CLK),
        .EN   (EN),
        .FAST (FAST),
        .READY(READY)
    );

    wake_seq_model model (
        .CLK  (CLK),
        .EN   (EN),
        .FAST (model_fast),
        .READY(model_ready)
    );

    always #(PERIOD / 2) CLK = !CLK;

    `include "seq_checks.svh"

    // Test each output alone, because Icarus reports every concatenation as unknown
    function automatic bit outputs_unknown;
        return $isunknown(FAST) || $isunknown(READY);
    endfunction

    function automatic string outputs_text;
        return $sformatf("FAST=%b READY=%b", FAST, READY);
    endfunction

    task automatic check_outputs(input string event_name);
        check(FAST != READY, $sformatf("after %s: FAST=%b READY=%b", event_name, FAST, READY));
        if (compare_model)
            check(FAST === model_fast && READY === model_ready,
                  $sformatf("after %s: FAST=%b READY=%b, model FAST=%b READY=%b",
                            event_name, FAST, READY, model_fast, model_ready));
    endtask

    // EN moves only at these phases after a rising CLK edge, 3 ns or more from either CLK edge.
    // Within about 1 ns of the rising edge the clock gate's GATE setup and hold decide which
    // edge counts first, and every sample 2 ns after an event must see that event alone settle.
    function automatic realtime phase_of(input int index);
        return 3.0 + 2.0 * (index % 23) + 50.0 * (index / 23);
    endfunction

    // Find the rising CLK edge after now on which READY rose, 0 if already high, -1 if never
    task automatic watch_release(output int dut_edge, output int model_edge);
        dut_edge = (READY === 1'b1) ? 0 : -1;
        model_edge = (model_ready === 1'b1) ? 0 : -1;
        for (int edge_number = 1; edge_number <= WATCH_EDGES; edge_number++) begin
            @(posedge CLK);
            #SAMPLE_DELAY;
            if (dut_edge < 0 && READY === 1'b1) dut_edge = edge_number;
            if (model_edge < 0 && model_ready === 1'b1) model_edge = edge_number;
        end
    endtask

    function automatic string edge_text(input int edge_number);
        if (edge_number < 0) return $sformatf("on none of %0d edges", WATCH_EDGES);
        return $sformatf("on edge %0d", edge_number);
    endfunction

    // Raise EN and expect release on the model's edge
    task automatic rise_and_release(input string name);
        int dut_edge, model_edge;
        EN = 1'b1;
        watch_release(dut_edge, model_edge);
        check(model_edge == model.RELEASE_EDGE,
              $sformatf("%s: model released %s", name, edge_text(model_edge)));
        check(dut_edge == model_edge,
              $sformatf("%s: READY rose %s, model %s", name, edge_text(dut_edge), edge_text(model_edge)));
        check(READY === 1'b1 && FAST === 1'b0,
              $sformatf("%s: READY=%b FAST=%b after %0d edges", name, READY, FAST, WATCH_EDGES));
    endtask

    // Drop EN, check the reset at once, and raise EN again at another phase
    task automatic drop_and_restart(input int index, input realtime phase, input string name);
        realtime again = phase_of((index * 17 + 5) % PHASES);
        EN = 1'b0;
        #SAMPLE_DELAY;
        check(FAST === 1'b1 && READY === 1'b0,
              $sformatf("%s: FAST=%b READY=%b %0.1f ns after EN fell", name, FAST, READY, SAMPLE_DELAY));
        if (again >= phase + 2.0 * SAMPLE_DELAY)
            #(again - phase - SAMPLE_DELAY);
        else
            at_phase(again);
        rise_and_release($sformatf("%s, EN again at %0.1f ns", name, again));
    endtask

    task automatic end_case;
        at_phase(25.0);
        EN = 1'b0;
        repeat (2) @(posedge CLK);
    endtask

`ifndef NETLIST
    logic [1:0] forced_sync;
    logic [3:0] forced_count;

    // Force one register state with EN high and READY held, and expect release within the bound
    task automatic forced_case(input int sync_state, input int count_state, inout int latest,
                               inout int stuck);
        int released;
        string name = $sformatf("forced sync=%b count=%0d", sync_state[1:0], count_state);
        at_phase(75.0);
        forced_sync = sync_state[1:0];
        forced_count = count_state[3:0];
        force dut.sync = forced_sync;
        force dut.count = forced_count;
        #1;
        release dut.sync;
        release dut.count;
        check(dut.sync === forced_sync && dut.count === forced_count,
              $sformatf("%s: the registers hold sync=%b count=%0d after release", name, dut.sync, dut.count));

        // Find the release edge and check that READY holds from there on
        released = (READY === 1'b1) ? 0 : -1;
        for (int edge_number = 1; edge_number <= WATCH_EDGES + HOLD_EDGES; edge_number++) begin
            @(posedge CLK);
            #SAMPLE_DELAY;
            if (released >= 0)
                check(READY === 1'b1 && FAST === 1'b0,
                      $sformatf("%s: READY=%b FAST=%b on edge %0d after release on edge %0d",
                                name, READY, FAST, edge_number, released));
            else if (READY === 1'b1)
                released = edge_number;
        end
        if (released < 0) begin
            stuck++;
            fail($sformatf("%s: no release within %0d edges", name, WATCH_EDGES + HOLD_EDGES));
        end else begin
            check(released <= model.RELEASE_EDGE,
                  $sformatf("%s: READY rose on edge %0d, bound %0d", name, released, model.RELEASE_EDGE));
            if (released > latest) latest = released;
        end
    endtask
`endif

    initial begin
        realtime phase;
        int counted;
        int latest;
        int stuck;

        $timeformat(-9, 2, " ns", 0);

        // Start with EN high and every register unknown
        repeat (4) @(posedge CLK);
        at_phase(25.0);
        check($isunknown(FAST) && $isunknown(READY),
              $sformatf("reset: FAST=%b READY=%b before the first EN fall, not unknown", FAST, READY));
        EN = 1'b0;
        en_fell = 1'b1;
        compare_model = 1'b1;
        cases++;
        #SAMPLE_DELAY;
        check(FAST === 1'b1 && READY === 1'b0,
              $sformatf("reset: FAST=%b READY=%b after the first EN fall", FAST, READY));
        repeat (3) @(posedge CLK);
        report_group("reset");

        // Raise EN at every phase
        for (int index = 0; index < PHASES; index++) begin
            phase = phase_of(index);
            cases++;
            at_phase(phase);
            rise_and_release($sformatf("EN rise at %0.1f ns", phase));
            end_case();
        end
        report_group("EN rise");

        // Drop EN during the count at every phase
        for (int index = 0; index < PHASES; index++) begin
            phase = phase_of(index);
            counted = 1 + index % 16;
            cases++;
            at_phase(75.0);
            EN = 1'b1;
            repeat (counted - 1) @(posedge CLK);
            at_phase(phase);
            drop_and_restart(index, phase,
                             $sformatf("EN fall at %0.1f ns after %0d edges", phase, counted));
            end_case();
        end
        report_group("EN fall during the count");

        // Drop EN after release at every phase
        for (int index = 0; index < PHASES; index++) begin
            phase = phase_of(index);
            cases++;
            at_phase(75.0);
            rise_and_release($sformatf("EN rise before a fall at %0.1f ns", phase));
            at_phase(phase);
            drop_and_restart(index, phase, $sformatf("EN fall at %0.1f ns after release", phase));
            end_case();
        end
        report_group("EN fall after release");

`ifndef NETLIST
        // Start from every counter and synchroniser state with EN high
        latest = -1;
        stuck = 0;
        at_phase(75.0);
        rise_and_release("EN rise before the forced states");
        compare_model = 1'b0;
        for (int sync_state = 0; sync_state < 4; sync_state++)
            for (int count_state = 0; count_state < 16; count_state++) begin
                cases++;
                forced_case(sync_state, count_state, latest, stuck);
            end
        end_case();
        compare_model = 1'b1;
        $display("seq_bench: forced states: latest release on edge %0d, bound %0d, %0d never released",
                 latest, model.RELEASE_EDGE, stuck);
        report_group("forced states");
`endif

        $display("seq_bench summary: failures=%0d unknowns=%0d cases=%0d", failures, unknowns, cases);
        $finish;
    end

endmodule
