// Self-checking testbench for trim_sar with a behavioural comparator
`timescale 1ns / 1ps

module trim_sar_tb;

    localparam realtime CLOCK_PERIOD = 100ns;
    localparam int      WAIT_CYCLES = 10;
    localparam int      BIT_CYCLES = 4;
    localparam int      SEARCH_CYCLES = WAIT_CYCLES + 5 * BIT_CYCLES + 7;
    localparam int      CYCLE_BUDGET = 64;
    localparam int      CYCLE_TIMEOUT = 200;
    localparam int      HOLD_CYCLES = 16;
    localparam int      DONE_HOLD_CYCLES = 8;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       test = 1'b0;
    logic [4:0] target = 5'd0;
    logic       cmp_forced = 1'b0;
    logic       cmp_override = 1'b0;
    logic       cmp;
    logic       cmp_sampled = 1'b0;
    logic [4:0] code_seen = 5'd0;
    int         edges_since_code = 0;
    int         edges_since_test = 0;
    logic       scan_in = 1'b0;
    logic       load = 1'b0;
    logic [4:0] code;
    logic       scan_out;
    logic       done;

    int  failures = 0;
    int  unknown_outputs = 0;
    bit  watch_outputs = 1'b0;

    // Comparator and its sampling flip-flop. The decision is the wrong one until the
    // code has stood for BIT_CYCLES - 1 edges and test for WAIT_CYCLES + BIT_CYCLES,
    // so a logic that reads cmp before the analog path has settled misses its target.
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cmp_sampled <= 1'b0;
        end else begin
            if (code !== code_seen)
                edges_since_code = 1;
            else
                edges_since_code++;
            if (test)
                edges_since_test++;
            else
                edges_since_test = 0;
            code_seen = code;
            if (!test)
                cmp_sampled <= 1'b0;
            else if (edges_since_code >= BIT_CYCLES - 1
                     && edges_since_test >= WAIT_CYCLES + BIT_CYCLES)
                cmp_sampled <= (code > target);
            else
                cmp_sampled <= !(code > target);
        end
    end

    assign cmp = cmp_override ? cmp_forced : cmp_sampled;

    trim_sar dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .test     (test),
        .cmp      (cmp),
        .scan_in  (scan_in),
        .load     (load),
        .code     (code),
        .scan_out (scan_out),
        .done     (done)
    );

    always #(CLOCK_PERIOD / 2) clk = ~clk;

    initial begin
        #(CLOCK_PERIOD * 20000);
        $fatal(1, "watchdog expired at %0t", $time);
    end

    // Unknown output monitor
    always @(negedge clk) begin
        if (watch_outputs) begin
            if ($isunknown(code)) unknown_outputs++;
            if ($isunknown(scan_out)) unknown_outputs++;
            if ($isunknown(done)) unknown_outputs++;
            if ($isunknown({code, scan_out, done}))
                $display("UNKNOWN at %0t: code %b, scan_out %b, done %b",
                         $time, code, scan_out, done);
        end
    end

    task automatic fail(input string message);
        failures++;
        $display("FAIL at %0t: %s", $time, message);
    endtask

    task automatic expect_idle_outputs(input logic [4:0] expected_code, input string where);
        if (code !== expected_code)
            fail($sformatf("%s: code %b, expected %b", where, code, expected_code));
        if (scan_out !== 1'b0)
            fail($sformatf("%s: scan_out %b, expected 0", where, scan_out));
        if (done !== 1'b0)
            fail($sformatf("%s: done %b, expected 0", where, done));
    endtask

    task automatic apply_reset();
        @(negedge clk);
        test = 1'b0;
        rst_n = 1'b0;
        #1;
        expect_idle_outputs(5'b10000, "in reset");
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
    endtask

    // Toggle cmp and scan_in every cycle to show that they are ignored, report the first mismatch only
    task automatic expect_hold(input logic [4:0] expected_code, input int cycles, input string where);
        int failures_before;

        failures_before = failures;
        cmp_override = 1'b1;
        for (int cycle = 0; cycle < cycles && failures == failures_before; cycle++) begin
            @(negedge clk);
            cmp_forced = ~cmp_forced;
            scan_in = ~scan_in;
            expect_idle_outputs(expected_code, where);
        end
        cmp_override = 1'b0;
        scan_in = 1'b0;
    endtask

    // Shift a code in MSB first, then strobe load with the opposite of the MSB on scan_in,
    // which the load edge shifts in but must not apply
    task automatic load_code(input logic [4:0] value);
        for (int bit_index = 4; bit_index >= 0; bit_index--) begin
            @(negedge clk);
            scan_in = value[bit_index];
        end
        @(negedge clk);
        scan_in = ~value[4];
        load = 1'b1;
        @(negedge clk);
        load = 1'b0;
        scan_in = 1'b0;
    endtask

    // Load with test low, read the frame back on scan_out, then hold
    task automatic check_load(input logic [4:0] value);
        logic [5:0] frame;
        logic [5:0] expected_frame;
        bit         code_wrong;
        string      where;

        where = $sformatf("load %0d", value);
        expected_frame = {value, (value == 5'd0) || (value == 5'd31)};
        code_wrong = 1'b0;
        load_code(value);

        frame = {5'd0, scan_out};
        for (int cycle = 1; cycle < 6; cycle++) begin
            if (code !== value || done !== 1'b0)
                code_wrong = 1'b1;
            @(negedge clk);
            frame = {frame[4:0], scan_out};
        end
        if (code_wrong || code !== value || done !== 1'b0)
            fail($sformatf("%s: code %0d and done %b during the frame, expected %0d and 0",
                           where, code, done, value));
        if (frame !== expected_frame)
            fail($sformatf("%s: scan frame %b, expected %b", where, frame, expected_frame));

        expect_hold(value, 8, $sformatf("%s after the frame", where));
    endtask

    // From reset, raise test after a negedge and drop it after the given cycles
    task automatic abort_search(input logic [4:0] goal, input int cycles_high);
        apply_reset();
        target = goal;
        @(negedge clk);
        test = 1'b1;
        repeat (cycles_high) @(negedge clk);
        test = 1'b0;
        @(negedge clk);
    endtask

    // Raise test after a negedge, sample at every later negedge until done
    task automatic run_search(input logic [4:0] goal, output int cycles,
                              output logic [5:0] frame, output bit finished);
        target = goal;
        cycles = 0;
        frame = 6'd0;
        finished = 1'b0;
        @(negedge clk);
        test = 1'b1;
        while (!finished && cycles < CYCLE_TIMEOUT) begin
            @(posedge clk);
            cycles++;
            @(negedge clk);
            if (done === 1'b1)
                finished = 1'b1;
            else
                frame = {frame[4:0], scan_out};
        end
    endtask

    task automatic check_search(input logic [4:0] goal);
        int         cycles;
        logic [5:0] frame;
        bit         finished;
        logic [5:0] expected_frame;
        bit         held_wrong;
        logic [4:0] final_code;
        string      where;

        where = $sformatf("target %0d", goal);
        held_wrong = 1'b0;
        expected_frame = {goal, (goal == 5'd0) || (goal == 5'd31)};
        run_search(goal, cycles, frame, finished);

        if (!finished) begin
            fail($sformatf("%s: done not asserted within %0d cycles", where, CYCLE_TIMEOUT));
            return;
        end
        final_code = code;
        if (code !== goal)
            fail($sformatf("%s: final code %0d, expected %0d", where, code, goal));
        if (frame !== expected_frame)
            fail($sformatf("%s: scan frame %b, expected %b", where, frame, expected_frame));
        if (cycles != SEARCH_CYCLES)
            fail($sformatf("%s: done after %0d cycles, expected %0d", where, cycles, SEARCH_CYCLES));
        if (cycles > CYCLE_BUDGET)
            fail($sformatf("%s: done after %0d cycles, budget %0d", where, cycles, CYCLE_BUDGET));

        // done and code stay while test is high
        cmp_override = 1'b1;
        for (int cycle = 0; cycle < DONE_HOLD_CYCLES && !held_wrong; cycle++) begin
            @(negedge clk);
            cmp_forced = ~cmp_forced;
            held_wrong = (done !== 1'b1) || (code !== final_code);
            if (held_wrong)
                fail($sformatf("%s: done %b, code %0d while test high, expected 1 and %0d",
                               where, done, code, final_code));
        end
        cmp_override = 1'b0;

        test = 1'b0;
        expect_hold(final_code, HOLD_CYCLES, $sformatf("%s after test fell", where));
    endtask

    initial begin
        logic [4:0] held_code;
        int         cycles;
        logic [5:0] frame;
        bit         finished;

        $timeformat(-9, 0, " ns", 12);

        // Reset values and hold with test low
        #(CLOCK_PERIOD / 5);
        rst_n = 1'b0;
        #1;
        watch_outputs = 1'b1;
        expect_idle_outputs(5'b10000, "first reset");
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        expect_hold(5'b10000, 20, "after reset with test low");

        // Load strobe on the first edge after reset keeps the nominal code
        apply_reset();
        load = 1'b1;
        @(negedge clk);
        load = 1'b0;
        frame = {5'd0, scan_out};
        repeat (5) begin
            @(negedge clk);
            frame = {frame[4:0], scan_out};
        end
        if (code !== 5'b10000 || frame !== 6'b100000)
            fail($sformatf("load after reset: code %b, frame %b, expected 10000 and 100000", code, frame));

        // Load and read back every code, back to back after one reset
        apply_reset();
        for (int value = 0; value < 32; value++)
            check_load(value[4:0]);

        // Full search for every code
        for (int goal = 0; goal < 32; goal++) begin
            apply_reset();
            check_search(goal[4:0]);
        end

        // Abort in the middle of bit 3, hold, then a fresh search
        abort_search(5'd21, WAIT_CYCLES + BIT_CYCLES + BIT_CYCLES / 2);
        held_code = code;
        if (held_code !== 5'b11000)
            fail($sformatf("abort: code %b one cycle after test fell, expected 11000", held_code));
        expect_hold(held_code, HOLD_CYCLES, "abort with test low");
        check_search(5'd9);

        // Abort while the frame shifts out, which drops the rest of the frame
        abort_search(5'd21, WAIT_CYCLES + 5 * BIT_CYCLES + 3);
        expect_hold(5'd21, HOLD_CYCLES, "abort during the frame");

        // A search overrides a loaded code
        apply_reset();
        load_code(5'd7);
        if (code !== 5'd7)
            fail($sformatf("load before search: code %0d, expected 7", code));
        check_search(5'd24);

        // load held high through a search is ignored
        load_code(5'd12);
        load = 1'b1;
        scan_in = 1'b1;
        run_search(5'd3, cycles, frame, finished);
        if (!finished || code !== 5'd3 || frame !== 6'b000110)
            fail($sformatf("search with load high: code %0d, frame %b, done %b, expected 3 and 000110",
                           code, frame, done));
        load = 1'b0;
        scan_in = 1'b0;
        @(negedge clk);
        test = 1'b0;
        expect_hold(5'd3, HOLD_CYCLES, "after the search with load high");

        // Asynchronous reset during the search
        apply_reset();
        target = 5'd6;
        @(negedge clk);
        test = 1'b1;
        repeat (WAIT_CYCLES + 2 * BIT_CYCLES + BIT_CYCLES / 2) @(negedge clk);
        #(CLOCK_PERIOD / 5);
        rst_n = 1'b0;
        #1;
        expect_idle_outputs(5'b10000, "reset during search");
        test = 1'b0;
        @(negedge clk);
        rst_n = 1'b1;
        expect_hold(5'b10000, HOLD_CYCLES, "after reset during search");

        // Fresh search after the reset
        run_search(5'd27, cycles, frame, finished);
        if (!finished || code !== 5'd27)
            fail($sformatf("search after reset during search: code %0d, done %b", code, done));
        test = 1'b0;

        @(negedge clk);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
