// Logic testbench checks

    int failures = 0;
    int unknowns = 0;
    int cases = 0;
    bit en_fell = 1'b0;
    bit compare_model = 1'b0;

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
    // Each testbench gives outputs_unknown, outputs_text and check_outputs for its own ports.
    task automatic sample(input string event_name);
        if (!en_fell) return;
        if (outputs_unknown()) begin
            unknowns++;
            if (failures + unknowns <= REPORT_LIMIT)
                $display("seq_bench: UNKNOWN at %0t after %s: %s", $realtime, event_name, outputs_text());
            return;
        end
        check_outputs(event_name);
    endtask

    // Sample at every edge of CLK and EN
    always @(posedge CLK) begin #SAMPLE_DELAY; sample("CLK rise"); end
    always @(negedge CLK) begin #SAMPLE_DELAY; sample("CLK fall"); end
    always @(posedge EN)  begin #SAMPLE_DELAY; sample("EN rise"); end
    always @(negedge EN)  begin #SAMPLE_DELAY; sample("EN fall"); end

    task automatic at_phase(input realtime phase);
        @(posedge CLK);
        #(phase);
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
