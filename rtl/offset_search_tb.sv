// Offset search testbench

`timescale 1ns / 1ps

module offset_search_tb;

    localparam real CLOCK_PERIOD_NS = 40.0;
    localparam real TRANSIMPEDANCE_KOHM = 2.0;
    localparam real LSB_UA = 1.0;
    localparam real SETTLE_NS = 100.0;
    localparam real DECISION_NS = 2.0;
    localparam int MID_CODE = 32;
    localparam int CYCLE_LIMIT = 64;
    localparam int WAIT_LIMIT = 100;
    localparam int RESET_CYCLES = 4;
    localparam int SLEEP_CYCLES = 10;
    localparam int HOLD_CYCLES = 100;
    localparam int WATCHDOG_CYCLES = 200000;
    localparam bit CLIPPED = 1'b1;
    localparam bit IN_RANGE = 1'b0;

    // Sample the outputs well after each rising edge, because the gate-level run gives every
    // flop a clock-to-Q delay.
    localparam real SAMPLE_NS = 5.0;

    // schedule, in rising edges after reset release or EN rising
    localparam int SYNC_EDGES = 2;
    localparam int SETTLE_CYCLES = 8;
    localparam int TRIAL_CYCLES = 4;
    localparam int CAL_EDGE = SYNC_EDGES + 1;
    localparam int FIRST_READ_EDGE = CAL_EDGE + SETTLE_CYCLES + TRIAL_CYCLES;
    localparam int FINAL_TRIAL_EDGE = FIRST_READ_EDGE + 6 * TRIAL_CYCLES;
    localparam int DONE_EDGE = FINAL_TRIAL_EDGE + SYNC_EDGES;
    localparam int RESTART_EDGES = SYNC_EDGES + 1;

    // EN sweeps, in steps of 0.25 ns from 3 ns before to 12 ns after an edge
    localparam real SWEEP_FIRST_NS = -3.0;
    localparam real SWEEP_STEP_NS = 0.25;
    localparam int SWEEP_PHASES = 61;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       en;
    logic       cmp;
    logic [5:0] code;
    logic       cal;
    logic       done;
    logic       clipped;

    real        input_offset_ua = 0.0;
    real        comparator_offset_mv = 0.0;
    logic [5:0] settled_code;
    logic       decision = 1'b0;
    logic       disturb = 1'b0;
    wire        comparator_on = cal && en;

    int         failures = 0;
    int         checks = 0;
    string      failure_list[$];
    int         cal_rises = 0;
    int         code_changes = 0;
    int         done_falls = 0;
    int         stored_code_changes = 0;

    event       sampled;
    int         edges = 0;
    int         cal_rise_edge;
    int         cal_fall_edge;
    int         first_read_edge;
    int         done_edge;
    int         reference_done_edge = 0;
    bit         report_each_search = 1'b1;

    offset_search dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .en     (en),
        .cmp    (cmp),
        .code   (code),
        .cal    (cal),
        .done   (done),
        .clipped(clipped)
    );

    always #(CLOCK_PERIOD_NS / 2) clk = !clk;

    // front end
    // Delay each code change by 100 ns before the comparator sees it, so that a trial read
    // before the front end settles gives a wrong bit.
    assign #(SETTLE_NS) settled_code = code;

    function automatic real output_mv(logic [5:0] dac_code);
        return TRANSIMPEDANCE_KOHM * (input_offset_ua + (MID_CODE - int'(dac_code)) * LSB_UA);
    endfunction

    function automatic bit decides_high(logic [5:0] dac_code);
        return output_mv(dac_code) > comparator_offset_mv;
    endfunction

    // comparator, cleared while CAL or EN is low
    always @(posedge clk or negedge comparator_on) begin
        if (!comparator_on) decision <= 1'b0;
        else decision <= decides_high(settled_code);
    end

    assign #(DECISION_NS) cmp = decision ^ disturb;

    // output monitors
    always @(posedge cal) cal_rises++;
    always @(code) code_changes++;
    always @(negedge done) done_falls++;
    always @(code) if (done === 1'b1 && rst_n === 1'b1) stored_code_changes++;

    // Record on which edge since the last start each step of the search was seen.
    always @(posedge clk) begin
        #(SAMPLE_NS);
        edges++;
        if (cal_rise_edge == 0 && cal === 1'b1) cal_rise_edge = edges;
        if (cal_rise_edge != 0 && cal_fall_edge == 0 && cal !== 1'b1) cal_fall_edge = edges;
        if (cal_rise_edge != 0 && first_read_edge == 0 && code !== 6'(MID_CODE)) first_read_edge = edges;
        if (done_edge == 0 && done === 1'b1) done_edge = edges;
        -> sampled;
    end

    task automatic mark_start();
        edges = 0;
        cal_rise_edge = 0;
        cal_fall_edge = 0;
        first_read_edge = 0;
        done_edge = 0;
    endtask

    task automatic wait_edges(int count);
        repeat (count) @(sampled);
    endtask

    // checks
    function automatic real trim_code();
        return MID_CODE + input_offset_ua / LSB_UA - comparator_offset_mv / (TRANSIMPEDANCE_KOHM * LSB_UA);
    endfunction

    // The comparator reads high exactly when the code lies below the trim, so the search must end
    // on the highest code that still reads high: the floor of the trim, or one below an integer trim.
    function automatic int expected_code();
        int highest;
        highest = 0;
        for (int trial = 1; trial < 64; trial++) if (decides_high(6'(trial))) highest = trial;
        return highest;
    endfunction

    task automatic check(string name, bit passed, string message);
        checks++;
        if (!passed) begin
            failures++;
            failure_list.push_back($sformatf("%s: %s", name, message));
            $display("  FAIL %s: %s", name, message);
        end
    endtask

    task automatic check_code(string name, bit expect_clipped);
        int target;
        target = expected_code();
        check(name, code === 6'(target),
              $sformatf("code %0d for a trim of %.2f, expected %0d", code, trim_code(), target));
        check(name, clipped === expect_clipped, $sformatf("clipped is %b, expected %b", clipped, expect_clipped));
        check(name, expect_clipped == (target == 63 || !decides_high(6'd0)),
              "the case expects a clipped flag that the front end model does not give");
    endtask

    task automatic check_schedule(string name);
        check(name, cal_rise_edge == CAL_EDGE,
              $sformatf("CAL rose on edge %0d, expected %0d", cal_rise_edge, CAL_EDGE));
        check(name, first_read_edge == FIRST_READ_EDGE,
              $sformatf("code left %0d on edge %0d, expected the first read on edge %0d",
                        MID_CODE, first_read_edge, FIRST_READ_EDGE));
    endtask

    task automatic check_search(string name, bit expect_clipped);
        if (report_each_search) $display("  %s: code %0d for a trim of %.2f, clipped %b, CAL on edge %0d, DONE on edge %0d",
                 name, code, trim_code(), clipped, cal_rise_edge, done_edge);

        check(name, done === 1'b1, "DONE low after the search");
        check(name, done_edge != 0 && done_edge <= CYCLE_LIMIT, $sformatf("no DONE within %0d cycles", CYCLE_LIMIT));
        check(name, done_edge == DONE_EDGE, $sformatf("DONE rose on edge %0d, expected %0d", done_edge, DONE_EDGE));
        check(name, cal === 1'b0 && cal_fall_edge == done_edge,
              $sformatf("CAL is %b and fell on edge %0d, DONE rose on edge %0d", cal, cal_fall_edge, done_edge));
        check_schedule(name);
        check_code(name, expect_clipped);
    endtask

    task automatic check_reset_state(string name, string when);
        check(name, code === 6'(MID_CODE), $sformatf("code %0d %s, expected %0d", code, when, MID_CODE));
        check(name, cal === 1'b0, $sformatf("CAL is %b %s", cal, when));
        check(name, done === 1'b0, $sformatf("DONE is %b %s", done, when));
        check(name, clipped === 1'b0, $sformatf("clipped is %b %s", clipped, when));
    endtask

    // Toggle CMP through the hold, so that logic still sampling it would move the code.
    task automatic check_hold(string name);
        logic [5:0] held_code;
        logic       held_clipped;
        int         first_changes;
        int         first_rises;
        int         first_falls;
        held_code = code;
        held_clipped = clipped;
        first_changes = code_changes;
        first_rises = cal_rises;
        first_falls = done_falls;

        repeat (HOLD_CYCLES) begin
            @(negedge clk);
            disturb = !disturb;
        end
        disturb = 1'b0;

        check(name, code === held_code && code_changes == first_changes,
              $sformatf("code left %0d in the hold (now %0d)", held_code, code));
        check(name, done === 1'b1 && done_falls == first_falls, "DONE fell in the hold");
        check(name, clipped === held_clipped, "clipped changed in the hold");
        check(name, cal === 1'b0 && cal_rises == first_rises, "CAL rose in the hold");
        check(name, stored_code_changes == 0,
              $sformatf("the code moved %0d times while DONE was high", stored_code_changes));
    endtask

    // sequencing
    task automatic set_front_end(real offset_ua, real comparator_mv);
        input_offset_ua = offset_ua;
        comparator_offset_mv = comparator_mv;
    endtask

    task automatic apply_reset();
        @(negedge clk);
        #10 rst_n = 1'b0;
        en = 1'b1;
        repeat (RESET_CYCLES) @(posedge clk);
        stored_code_changes = 0;
    endtask

    task automatic release_reset();
        @(negedge clk);
        #10 rst_n = 1'b1;
        mark_start();
    endtask

    task automatic raise_en();
        @(negedge clk);
        #10 en = 1'b1;
        mark_start();
    endtask

    task automatic wait_for_done();
        do @(sampled);
        while (done !== 1'b1 && edges < WAIT_LIMIT);
    endtask

    // cases
    task automatic run_search(string name, real offset_ua, real comparator_mv, bit expect_clipped);
        set_front_end(offset_ua, comparator_mv);
        apply_reset();
        release_reset();
        wait_for_done();
        check_search(name, expect_clipped);
        check_hold(name);
    endtask

    task automatic run_en_low_mid_search(string name, real offset_ua, real comparator_mv, int cycles_before,
                                         bit expect_clipped);
        set_front_end(offset_ua, comparator_mv);
        apply_reset();
        release_reset();
        repeat (cycles_before) @(posedge clk);

        // drop EN mid-search
        @(negedge clk);
        #10 en = 1'b0;
        wait_edges(RESTART_EDGES);
        check_reset_state(name, "with EN low");
        repeat (SLEEP_CYCLES) @(posedge clk);
        #1 check_reset_state(name, "asleep");

        // raise EN and search again
        raise_en();
        wait_for_done();
        check_search(name, expect_clipped);
        check_hold(name);
    endtask

    task automatic run_en_toggle_after_done(string name, real offset_ua, real comparator_mv, real later_offset_ua,
                                            bit expect_clipped);
        logic [5:0] held_code;
        logic       held_clipped;
        int         first_changes;
        int         first_rises;
        int         first_falls;
        set_front_end(offset_ua, comparator_mv);
        apply_reset();
        release_reset();
        wait_for_done();
        check_search(name, expect_clipped);

        // Move the input offset first, so that a new search would end elsewhere.
        input_offset_ua = later_offset_ua;
        held_code = code;
        held_clipped = clipped;
        first_changes = code_changes;
        first_rises = cal_rises;
        first_falls = done_falls;

        // toggle EN in both clock phases
        for (int toggle = 0; toggle < 5; toggle++) begin
            @(negedge clk);
            #(5 + 7 * toggle) en = 1'b0;
            repeat (3 + 7 * toggle) @(posedge clk);
            #(3 + 4 * toggle) en = 1'b1;
            repeat (5 + 11 * toggle) @(posedge clk);
        end
        #(SAMPLE_NS);

        check(name, code === held_code && code_changes == first_changes,
              $sformatf("code left %0d with EN toggling (now %0d)", held_code, code));
        check(name, done === 1'b1 && done_falls == first_falls, "DONE fell with EN toggling");
        check(name, clipped === held_clipped, "clipped changed with EN toggling");
        check(name, cal === 1'b0 && cal_rises == first_rises, "a new search started with EN toggling");
        check_hold(name);
    endtask

    task automatic run_reset_mid_search(string name, real offset_ua, real comparator_mv, int cycles_before,
                                        real later_offset_ua, real later_comparator_mv, bit expect_clipped);
        set_front_end(offset_ua, comparator_mv);
        apply_reset();
        release_reset();
        repeat (cycles_before) @(posedge clk);

        // reset mid-search
        @(negedge clk);
        #10 rst_n = 1'b0;
        #(SAMPLE_NS) check_reset_state(name, "in reset");
        repeat (RESET_CYCLES) @(posedge clk);
        #(SAMPLE_NS) check_reset_state(name, "after reset cycles");

        // search again on a new offset
        set_front_end(later_offset_ua, later_comparator_mv);
        release_reset();
        wait_for_done();
        check_search(name, expect_clipped);
        check_hold(name);
    endtask

    task automatic run_reset_after_done(string name, real offset_ua, real comparator_mv,
                                        real later_offset_ua, real later_comparator_mv, bit expect_clipped);
        set_front_end(offset_ua, comparator_mv);
        apply_reset();
        release_reset();
        wait_for_done();
        check_search(name, CLIPPED);

        // reset a stored, clipped code
        @(negedge clk);
        #10 rst_n = 1'b0;
        #(SAMPLE_NS) check_reset_state(name, "in reset after DONE");
        repeat (RESET_CYCLES) @(posedge clk);

        // search again on a new offset
        set_front_end(later_offset_ua, later_comparator_mv);
        release_reset();
        wait_for_done();
        check_search(name, expect_clipped);
        check_hold(name);
    endtask

    // Drop EN at a phase around one edge of the search. The search must either store its own
    // code or come back to the reset state and search again when EN returns.
    task automatic run_en_drop(string name, real offset_ua, real comparator_mv, bit expect_clipped,
                               int drop_edge, real phase_ns, output bit stored);
        set_front_end(offset_ua, comparator_mv);
        apply_reset();
        release_reset();
        wait_edges(drop_edge - 1);
        #(CLOCK_PERIOD_NS - SAMPLE_NS + phase_ns) en = 1'b0;
        wait_edges(SLEEP_CYCLES);
        check_schedule(name);
        stored = done === 1'b1;

        if (stored) begin
            // stored before sleep, and held through the wake
            check(name, done_edge == DONE_EDGE, $sformatf("DONE rose on edge %0d, expected %0d", done_edge, DONE_EDGE));
            check(name, cal === 1'b0 && cal_fall_edge == done_edge,
                  $sformatf("CAL is %b and fell on edge %0d, DONE rose on edge %0d", cal, cal_fall_edge, done_edge));
            check_code(name, expect_clipped);
            raise_en();
            check_hold(name);
        end else begin
            // restarted, and searched again on the wake
            check_reset_state(name, "after EN fell before DONE");
            raise_en();
            wait_for_done();
            check_search(name, expect_clipped);
            check_hold(name);
        end
    endtask

    function automatic string outcome_span(bit stored, real first_ns, real last_ns);
        string outcome;
        if (stored) outcome = "stored";
        else outcome = "restarted";
        return $sformatf(" %s from %+.2f to %+.2f ns", outcome, first_ns, last_ns);
    endfunction

    task automatic run_en_sweep(string name, real offset_ua, real comparator_mv, bit expect_clipped,
                                int edges_before_done);
        int    drop_edge;
        bit    stored;
        bit    span_stored;
        real   phase;
        real   span_first;
        string spans;
        drop_edge = reference_done_edge - edges_before_done;
        spans = "";
        report_each_search = 1'b0;
        for (int step = 0; step < SWEEP_PHASES; step++) begin
            phase = SWEEP_FIRST_NS + step * SWEEP_STEP_NS;
            run_en_drop($sformatf("%s_%+.2f_ns", name, phase), offset_ua, comparator_mv, expect_clipped,
                        drop_edge, phase, stored);

            // collect the phases of each outcome into spans
            if (step == 0) begin
                span_stored = stored;
                span_first = phase;
            end else if (stored != span_stored) begin
                spans = {spans, outcome_span(span_stored, span_first, phase - SWEEP_STEP_NS), ","};
                span_stored = stored;
                span_first = phase;
            end
        end
        spans = {spans, outcome_span(span_stored, span_first, phase)};
        report_each_search = 1'b1;
        $display("  %s: code %0d for a trim of %.2f, EN falling around edge %0d:%s",
                 name, expected_code(), trim_code(), drop_edge, spans);
    endtask

    initial begin
        $display("offset_search_tb: %.0f kOhm, %.0f uA per LSB, front end settles in %.0f ns",
                 TRANSIMPEDANCE_KOHM, LSB_UA, SETTLE_NS);

        // offsets spread over the range, with the trim and the code in the comment
        run_search("spread_01", -29.6,  1.4, IN_RANGE);   // 1.7, code 1
        run_search("spread_02", -21.2,  3.0, IN_RANGE);   // 9.3, code 9
        run_search("spread_03", -12.5, -6.0, IN_RANGE);   // 22.5, code 22
        run_search("spread_04",   0.0,  7.4, IN_RANGE);   // 28.3, code 28
        run_search("spread_05",  -4.7, -2.2, IN_RANGE);   // 28.4, code 28
        run_search("spread_06",  -0.4,  0.6, IN_RANGE);   // 31.3, code 31
        run_search("spread_07",   0.3,  0.0, IN_RANGE);   // 32.3, code 32
        run_search("spread_08",   7.3,  2.0, IN_RANGE);   // 38.3, code 38
        run_search("spread_09",  15.8, -8.0, IN_RANGE);   // 51.8, code 51
        run_search("spread_10",  24.4,  5.0, IN_RANGE);   // 53.9, code 53
        run_search("spread_11",  30.2,  1.0, IN_RANGE);   // 61.7, code 61
        run_search("spread_12",  30.9,  0.0, IN_RANGE);   // 62.9, code 62

        // An integer trim reads low at its own code, so the search ends one below.
        run_search("integer_trim", -12.0, 0.0, IN_RANGE);  // 20.0, code 19

        // each side of code 0, and beyond each end
        run_search("trim_at_code_0",  -31.6,  0.0, IN_RANGE);   // 0.4, code 0
        run_search("beyond_code_0",   -32.3,  0.0, CLIPPED);    // -0.3, code 0
        run_search("beyond_high_end",  40.0, -3.0, CLIPPED);    // 73.5, code 63
        run_search("beyond_low_end",  -45.0,  3.0, CLIPPED);    // -14.5, code 0

        // EN and reset sequences
        run_en_low_mid_search("en_low_in_trials", 12.6, -1.0, 20, IN_RANGE);                  // 45.1, code 45
        run_en_low_mid_search("en_low_in_check", -18.3,  2.6, 35, IN_RANGE);                  // 12.4, code 12
        run_en_toggle_after_done("en_toggle_after_done", -7.9, -4.4, 20.0, IN_RANGE);         // 26.3, code 26
        run_en_toggle_after_done("en_toggle_after_clipped", -40.0, 0.0, 0.0, CLIPPED);        // -8.0, code 0
        run_reset_mid_search("reset_in_trials", 3.3, 0.8, 25, -25.0, -1.6, IN_RANGE);         // 34.9, then 7.8
        run_reset_after_done("reset_after_clipped", 36.0, 0.0, 9.1, 4.6, IN_RANGE);           // 68.0, then 38.8

        // EN falling around the edge that raises DONE, the final trial at code 0 and the last
        // bit trial, placed by the DONE edge of an undisturbed search
        run_search("sweep_reference", -7.9, -4.4, IN_RANGE);                                  // 26.3, code 26
        reference_done_edge = done_edge;
        run_en_sweep("en_drop_at_done", -7.9, -4.4, IN_RANGE, 0);                             // 26.3, code 26
        run_en_sweep("en_drop_at_done_code_0", -31.6, 0.0, IN_RANGE, 0);                      // 0.4, code 0
        run_en_sweep("en_drop_at_final_trial", -31.6, 0.0, IN_RANGE, SYNC_EDGES);             // 0.4, code 0
        run_en_sweep("en_drop_at_final_trial_clipped", -32.3, 0.0, CLIPPED, SYNC_EDGES);      // -0.3, code 0
        run_en_sweep("en_drop_at_last_bit", 12.6, -1.0, IN_RANGE, SYNC_EDGES + TRIAL_CYCLES); // 45.1, code 45
        run_en_sweep("en_drop_at_last_bit_even", -18.3, 2.6, IN_RANGE,
                     SYNC_EDGES + TRIAL_CYCLES);                                               // 12.4, code 12

        // report
        $display("offset_search_tb: %0d checks", checks);
        foreach (failure_list[i]) $display("failure: %s", failure_list[i]);
        $display("failures = %0d", failures);
        $display("offset_search_tb finished");
        $finish;
    end

    // Stop a hung run by cycle count, before it prints any figure.
    initial begin
        repeat (WATCHDOG_CYCLES) @(posedge clk);
        $fatal(1, "offset_search_tb: no end after %0d cycles", WATCHDOG_CYCLES);
    end

endmodule
