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
    localparam int WATCHDOG_CYCLES = 20000;
    localparam bit CLIPPED = 1'b1;
    localparam bit IN_RANGE = 1'b0;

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

    // comparator, cleared while CAL or EN is low
    always @(posedge clk or negedge comparator_on) begin
        if (!comparator_on) decision <= 1'b0;
        else decision <= output_mv(settled_code) > comparator_offset_mv;
    end

    assign #(DECISION_NS) cmp = decision ^ disturb;

    // output monitors
    always @(posedge cal) cal_rises++;
    always @(code) code_changes++;
    always @(negedge done) done_falls++;

    // checks
    function automatic real magnitude(real value);
        return value < 0.0 ? -value : value;
    endfunction

    function automatic real trim_code();
        return MID_CODE + input_offset_ua / LSB_UA - comparator_offset_mv / (TRANSIMPEDANCE_KOHM * LSB_UA);
    endfunction

    task automatic check(string name, bit passed, string message);
        checks++;
        if (!passed) begin
            failures++;
            failure_list.push_back($sformatf("%s: %s", name, message));
            $display("  FAIL %s: %s", name, message);
        end
    endtask

    task automatic check_search(string name, bit expect_clipped, int cycles);
        real trim;
        trim = trim_code();
        $display("  %s: code %0d for a trim of %.2f, clipped %b, DONE on cycle %0d",
                 name, code, trim, clipped, cycles);

        check(name, done === 1'b1, "DONE low after the search");
        check(name, cycles <= CYCLE_LIMIT, $sformatf("no DONE within %0d cycles", CYCLE_LIMIT));
        check(name, cal === 1'b0, $sformatf("CAL is %b after the search", cal));
        check(name, clipped === expect_clipped, $sformatf("clipped is %b, expected %b", clipped, expect_clipped));
        if (expect_clipped)
            check(name, code === (trim > MID_CODE ? 6'd63 : 6'd0),
                  $sformatf("code %0d is not at the end of the range for a trim of %.2f", code, trim));
        else
            check(name, !$isunknown(code) && magnitude(trim - code) <= 1.0,
                  $sformatf("code %0d is more than one LSB from the trim %.2f", code, trim));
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
    endtask

    task automatic release_reset();
        @(negedge clk);
        #10 rst_n = 1'b1;
    endtask

    task automatic wait_for_done(output int cycles);
        cycles = 0;
        do begin
            @(posedge clk);
            cycles++;
            #1;
        end while (done !== 1'b1 && cycles < WAIT_LIMIT);
    endtask

    // cases
    task automatic run_search(string name, real offset_ua, real comparator_mv, bit expect_clipped);
        int cycles;
        set_front_end(offset_ua, comparator_mv);
        apply_reset();
        release_reset();
        wait_for_done(cycles);
        check_search(name, expect_clipped, cycles);
        check_hold(name);
    endtask

    task automatic run_en_low_mid_search(string name, real offset_ua, real comparator_mv, int cycles_before,
                                         bit expect_clipped);
        int cycles;
        set_front_end(offset_ua, comparator_mv);
        apply_reset();
        release_reset();
        repeat (cycles_before) @(posedge clk);

        // drop EN mid-search
        @(negedge clk);
        #10 en = 1'b0;
        #1 check_reset_state(name, "with EN low");
        repeat (SLEEP_CYCLES) @(posedge clk);
        #1 check_reset_state(name, "asleep");

        // raise EN and search again
        @(negedge clk);
        #10 en = 1'b1;
        wait_for_done(cycles);
        check_search(name, expect_clipped, cycles);
        check_hold(name);
    endtask

    task automatic run_en_toggle_after_done(string name, real offset_ua, real comparator_mv, real later_offset_ua,
                                            bit expect_clipped);
        int         cycles;
        logic [5:0] held_code;
        logic       held_clipped;
        int         first_changes;
        int         first_rises;
        int         first_falls;
        set_front_end(offset_ua, comparator_mv);
        apply_reset();
        release_reset();
        wait_for_done(cycles);
        check_search(name, expect_clipped, cycles);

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
        #1;

        check(name, code === held_code && code_changes == first_changes,
              $sformatf("code left %0d with EN toggling (now %0d)", held_code, code));
        check(name, done === 1'b1 && done_falls == first_falls, "DONE fell with EN toggling");
        check(name, clipped === held_clipped, "clipped changed with EN toggling");
        check(name, cal === 1'b0 && cal_rises == first_rises, "a new search started with EN toggling");
        check_hold(name);
    endtask

    task automatic run_reset_mid_search(string name, real offset_ua, real comparator_mv, int cycles_before,
                                        real later_offset_ua, real later_comparator_mv, bit expect_clipped);
        int cycles;
        set_front_end(offset_ua, comparator_mv);
        apply_reset();
        release_reset();
        repeat (cycles_before) @(posedge clk);

        // reset mid-search
        @(negedge clk);
        #10 rst_n = 1'b0;
        #1 check_reset_state(name, "in reset");
        repeat (RESET_CYCLES) @(posedge clk);
        #1 check_reset_state(name, "after reset cycles");

        // search again on a new offset
        set_front_end(later_offset_ua, later_comparator_mv);
        release_reset();
        wait_for_done(cycles);
        check_search(name, expect_clipped, cycles);
        check_hold(name);
    endtask

    task automatic run_reset_after_done(string name, real offset_ua, real comparator_mv,
                                        real later_offset_ua, real later_comparator_mv, bit expect_clipped);
        int cycles;
        set_front_end(offset_ua, comparator_mv);
        apply_reset();
        release_reset();
        wait_for_done(cycles);
        check_search(name, CLIPPED, cycles);

        // reset a stored, clipped code
        @(negedge clk);
        #10 rst_n = 1'b0;
        #1 check_reset_state(name, "in reset after DONE");
        repeat (RESET_CYCLES) @(posedge clk);

        // search again on a new offset
        set_front_end(later_offset_ua, later_comparator_mv);
        release_reset();
        wait_for_done(cycles);
        check_search(name, expect_clipped, cycles);
        check_hold(name);
    endtask

    initial begin
        $display("offset_search_tb: %.0f kOhm, %.0f uA per LSB, front end settles in %.0f ns",
                 TRANSIMPEDANCE_KOHM, LSB_UA, SETTLE_NS);

        // offsets spread over the range, with the trim code in the comment
        run_search("spread_01", -29.6,  1.4, IN_RANGE);   // 1.7
        run_search("spread_02", -21.2,  3.0, IN_RANGE);   // 9.3
        run_search("spread_03", -12.5, -6.0, IN_RANGE);   // 22.5
        run_search("spread_04",   0.0,  7.4, IN_RANGE);   // 28.3
        run_search("spread_05",  -4.7, -2.2, IN_RANGE);   // 28.4
        run_search("spread_06",  -0.4,  0.6, IN_RANGE);   // 31.3
        run_search("spread_07",   0.3,  0.0, IN_RANGE);   // 32.3
        run_search("spread_08",   7.3,  2.0, IN_RANGE);   // 38.3
        run_search("spread_09",  15.8, -8.0, IN_RANGE);   // 51.8
        run_search("spread_10",  24.4,  5.0, IN_RANGE);   // 53.9
        run_search("spread_11",  30.2,  1.0, IN_RANGE);   // 61.7
        run_search("spread_12",  30.9,  0.0, IN_RANGE);   // 62.9

        // each side of code 0, and beyond each end
        run_search("trim_at_code_0",  -31.6,  0.0, IN_RANGE);   // 0.4
        run_search("beyond_code_0",   -32.3,  0.0, CLIPPED);    // -0.3
        run_search("beyond_high_end",  40.0, -3.0, CLIPPED);    // 73.5
        run_search("beyond_low_end",  -45.0,  3.0, CLIPPED);    // -14.5

        // EN and reset sequences
        run_en_low_mid_search("en_low_in_trials", 12.6, -1.0, 20, IN_RANGE);                  // 45.1
        run_en_low_mid_search("en_low_in_check", -18.3,  2.6, 35, IN_RANGE);                  // 12.4
        run_en_toggle_after_done("en_toggle_after_done", -7.9, -4.4, 20.0, IN_RANGE);         // 26.3
        run_en_toggle_after_done("en_toggle_after_clipped", -40.0, 0.0, 0.0, CLIPPED);        // -8.0
        run_reset_mid_search("reset_in_trials", 3.3, 0.8, 25, -25.0, -1.6, IN_RANGE);         // 34.9, then 7.8
        run_reset_after_done("reset_after_clipped", 36.0, 0.0, 9.1, 4.6, IN_RANGE);           // 68.0, then 38.8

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
