// =============================================================================
// flash_logic_bench.sv  self-checking Icarus bench of flash_logic
// =============================================================================

`timescale 1ns/1ps

module flash_logic_bench;

    localparam real PERIOD       = 5.0;
    localparam int  TRIP_EIGHTHS = 68;
    localparam int  SETTLE       = 8;
    localparam int  BIT_CLOCKS   = 3;
    localparam int  SEARCH       = 2 * 2 * 4 * BIT_CLOCKS;
    localparam int  DONE_LIMIT   = 100;
    localparam int  SYNC_CLOCKS  = 2;
    localparam int  BIAS_WAIT    = 24;
    localparam int  START_DELAY  = 4;
    localparam int  PRINT_LIMIT  = 8;

    // -------------------------------------------------------------------------
    // Clock and its gate
    // -------------------------------------------------------------------------

    // The clock driver stops the logic's clock while core_pd is high. The gate
    // follows core_pd at the falling edge, so that it never cuts a pulse short.
    logic osc          = 1'b0;
    logic clock_enable = 1'b1;
    wire  clk          = osc & clock_enable;

    always #(PERIOD / 2) osc = ~osc;

    // -------------------------------------------------------------------------
    // Device under test
    // -------------------------------------------------------------------------

    logic         rst_n     = 1'b1;
    logic         pd        = 1'b0;
    logic         cal_start = 1'b0;
    logic [30:0]  therm     = '0;
    logic [4:0]   code;
    logic         cal_mode;
    logic [127:0] select;
    logic [31:0]  trim;
    logic         cal_done;
    logic         core_pd;

    flash_logic dut (.*);

    always @(negedge osc) clock_enable <= !core_pd;

    // -------------------------------------------------------------------------
    // Bookkeeping
    // -------------------------------------------------------------------------

    int    failures        = 0;
    int    unknown_outputs = 0;
    int    clock_count     = 0;
    int    release_count   = 0;
    int    code_checks     = 0;
    int    case_start      = 0;
    string case_name       = "start-up";
    logic  monitors_on     = 1'b0;
    logic  hold_expected   = 1'b1;

    function automatic int since_release();
        return clock_count - release_count;
    endfunction

    task automatic fail(input string what);
        failures++;
        if (failures - case_start <= PRINT_LIMIT)
            $display("FAIL %s, clock %0d after release: %s", case_name, since_release(), what);
    endtask

    task automatic begin_case(input string name);
        case_name  = name;
        case_start = failures;
    endtask

    task automatic end_case();
        $display("case %-24s failures %0d", case_name, failures - case_start);
    endtask

    // -------------------------------------------------------------------------
    // Comparator array
    // -------------------------------------------------------------------------

    // Preamp m reads 1 while 8 * code + offset + coupling < 68, in eighths of a
    // trim step, where the coupling is a fraction of its neighbours' distance
    // from code 8. A positive offset raises the trip point.
    int          offset [8];
    int          coupling     = 0;
    logic [31:0] settled_trim = {8{4'd8}};
    logic [30:0] input_therm  = '0;
    logic [30:0] history [4];

    function automatic logic reads_one(input logic [31:0] codes, input int m);
        int level;
        if ($isunknown(codes))
            return 1'bx;
        level = 8 * codes[4*m +: 4] + offset[m];
        if (m > 0)
            level += coupling * ($signed({1'b0, codes[4*(m-1) +: 4]}) - 8);
        if (m < 7)
            level += coupling * ($signed({1'b0, codes[4*(m+1) +: 4]}) - 8);
        return level < TRIP_EIGHTHS;
    endfunction

    function automatic logic [30:0] calibration_reading(input logic [31:0] codes);
        logic [30:0] reading;
        reading = '0;
        for (int m = 0; m < 8; m++)
            reading[4*m + 1] = reads_one(codes, m);
        return reading;
    endfunction

    // A decision at edge k uses the code that stood before edge k-1. A code
    // written at k-1 has not settled at k, so a sequencer reading one edge
    // early gets the answer for the previous trial.
    always @(posedge clk) begin : comparators
        logic [30:0] next;
        clock_count = clock_count + 1;
        next = cal_mode ? calibration_reading(settled_trim) : input_therm;
        history[clock_count % 4] = next;
        settled_trim <= trim;
        therm        <= next;
    end

    // -------------------------------------------------------------------------
    // Reference models
    // -------------------------------------------------------------------------

    logic [31:0] expected_trace [17];
    logic [31:0] expected_pass_one;
    logic [31:0] expected_final;

    // Two passes, even group then odd group, each bit decided on the trial
    // with the other group's codes held.
    task automatic predict(input logic [31:0] start);
        logic [31:0] codes;
        logic [31:0] trial;
        int          step;
        codes = start;
        step  = 0;
        for (int pass = 0; pass < 2; pass++) begin
            for (int group = 0; group < 2; group++) begin
                for (int m = group; m < 8; m += 2)
                    codes[4*m +: 4] = 4'b1000;
                for (int b = 3; b >= 0; b--) begin
                    trial = codes;
                    expected_trace[step++] = trial;
                    for (int m = group; m < 8; m += 2) begin
                        codes[4*m + b] = reads_one(trial, m);
                        if (b > 0)
                            codes[4*m + b - 1] = 1'b1;
                    end
                end
                if (pass == 0)
                    for (int m = group; m < 8; m += 2)
                        expected_pass_one[4*m +: 4] = codes[4*m +: 4];
            end
        end
        expected_trace[16] = codes;
        expected_final     = codes;
    endtask

    function automatic logic [30:0] thermometer(input int n);
        logic [31:0] ones;
        ones = (32'd1 << n) - 32'd1;
        return ones[30:0];
    endfunction

    // Majority of each bit and its two neighbours, then the run of ones
    // from bit 0.
    function automatic int encode(input logic [30:0] bits);
        logic [32:0] padded;
        int          votes;
        int          run;
        padded = {1'b0, bits, 1'b1};
        run    = 0;
        for (int i = 0; i < 31; i++) begin
            votes = padded[i] + padded[i+1] + padded[i+2];
            if (votes < 2)
                break;
            run++;
        end
        return run;
    endfunction

    // -------------------------------------------------------------------------
    // Monitors
    // -------------------------------------------------------------------------

    task automatic count_unknown(input string name, input logic unknown);
        if (unknown) begin
            unknown_outputs++;
            if (unknown_outputs <= PRINT_LIMIT)
                $display("UNKNOWN %s, clock %0d after release: %s", case_name, since_release(), name);
        end
    endtask

    // Unknown outputs once the reset synchroniser has let go
    always @(negedge osc) begin
        if (monitors_on && rst_n && since_release() >= SYNC_CLOCKS) begin
            count_unknown("code", $isunknown(code));
            count_unknown("cal_mode", $isunknown(cal_mode));
            count_unknown("select", $isunknown(select));
            count_unknown("trim", $isunknown(trim));
            count_unknown("cal_done", $isunknown(cal_done));
            count_unknown("core_pd", $isunknown(core_pd));
        end
    end

    // Select lines against the trim codes
    always @(negedge osc) begin : select_monitor
        logic wrong;
        if (monitors_on && !$isunknown(trim)) begin
            wrong = 1'b0;
            for (int m = 0; m < 8; m++)
                if (select[16*m +: 16] !== 16'b1 << trim[4*m +: 4])
                    wrong = 1'b1;
            if (wrong)
                fail($sformatf("select %h is not one-hot of trim %h", select, trim));
        end
    end

    // Core power-down held from reset to the end of the calibration
    always @(negedge osc) begin
        if (monitors_on) begin
            if (!rst_n)
                hold_expected = 1'b1;
            else if (cal_done === 1'b1)
                hold_expected = 1'b0;
            if (core_pd !== (pd && !hold_expected))
                fail($sformatf("core_pd %b with pd %b, calibration %s", core_pd, pd,
                               hold_expected ? "not done" : "done"));
        end
    end

    // Encoder output two clocks after the thermometer code
    always @(negedge clk) begin : code_monitor
        logic [30:0] source;
        if (monitors_on && rst_n && since_release() >= 4) begin
            source = history[(clock_count - 2) % 4];
            if (!$isunknown(source)) begin
                code_checks++;
                if (code !== 5'(encode(source)))
                    fail($sformatf("code %0d for thermometer %h, expected %0d", code, source,
                                   encode(source)));
            end
        end
    end

    // -------------------------------------------------------------------------
    // Stimulus helpers
    // -------------------------------------------------------------------------

    // Inputs change 1 ns after a falling edge, clear of both clock edges.
    task automatic tick(input int count);
        repeat (count) @(negedge osc);
        #1;
    endtask

    task automatic set_offsets(input logic [0:7][7:0] values, input int coupling_eighths);
        for (int m = 0; m < 8; m++)
            offset[m] = $signed(values[m]);
        coupling = coupling_eighths;
    endtask

    task automatic check_reset_state();
        if (trim !== {8{4'd8}})
            fail($sformatf("trim %h in reset, expected all 8", trim));
        if (cal_mode !== 1'b0 || cal_done !== 1'b0)
            fail($sformatf("cal_mode %b cal_done %b in reset", cal_mode, cal_done));
        if (core_pd !== 1'b0)
            fail("core_pd high in reset");
    endtask

    // Reset held for four clocks with the given start and power-down levels
    task automatic reset_pulse(input logic start_level, input logic pd_level);
        tick(1);
        rst_n = 1'b0;
        #0.5;
        cal_start   = start_level;
        pd          = pd_level;
        input_therm = '0;
        monitors_on = 1'b1;
        tick(4);
        check_reset_state();
        rst_n         = 1'b1;
        release_count = clock_count;
    endtask

    // -------------------------------------------------------------------------
    // Calibration checker
    // -------------------------------------------------------------------------

    logic [31:0] measured_pass_one;
    logic [31:0] measured_final;

    // Follows one calibration clock by clock against the reference. PD is
    // raised pd_at clocks after cal_mode rises, and the task returns early
    // stop_at clocks after it, for a reset from the caller. The start request
    // takes three clocks of synchroniser and edge detect and one to leave idle
    // before the bias wait, and a reset release two more.
    task automatic follow_calibration(input int pd_at, input int stop_at, input logic from_reset);
        int          rise;
        int          position;
        int          previous;
        int          index;
        logic [31:0] start;
        logic [31:0] expected;
        logic        trace_good;
        int          waited;
        int          bias_end;

        // Counted in oscillator periods, since a wrong core_pd stops the clock
        waited = 0;
        while (cal_mode !== 1'b1) begin
            if (cal_done !== 1'b0) begin
                fail("cal_done high before the calibration");
                return;
            end
            if (waited++ > DONE_LIMIT) begin
                fail("cal_mode never rises");
                return;
            end
            @(negedge osc);
        end

        rise       = clock_count;
        start      = trim;
        trace_good = 1'b1;
        previous   = clock_count;
        predict(start);
        bias_end = BIAS_WAIT + START_DELAY + (from_reset ? SYNC_CLOCKS : 0);
        if (since_release() != bias_end)
            fail($sformatf("cal_mode rises %0d clocks after the start, expected %0d", since_release(), bias_end));

        forever begin
            position = clock_count - rise;
            if (cal_mode !== 1'b1)
                break;
            if (position > SETTLE + SEARCH + 4) begin
                fail("cal_mode stays high");
                return;
            end

            index    = position < SETTLE ? -1 : (position - SETTLE) / BIT_CLOCKS;
            expected = index < 0 ? start : expected_trace[index > 16 ? 16 : index];
            if (trace_good && trim !== expected) begin
                fail($sformatf("trim %h at clock %0d of cal_mode, expected %h", trim, position, expected));
                trace_good = 1'b0;
            end
            if (cal_done !== 1'b0)
                fail("cal_done high during the calibration");

            if (position == SETTLE + 12)
                for (int m = 0; m < 8; m += 2)
                    measured_pass_one[4*m +: 4] = trim[4*m +: 4];
            if (position == SETTLE + 24)
                for (int m = 1; m < 8; m += 2)
                    measured_pass_one[4*m +: 4] = trim[4*m +: 4];

            if (position == stop_at)
                return;
            if (position == pd_at) begin
                #1 pd = 1'b1;
            end

            @(negedge osc);
            if (clock_count != previous + 1) begin
                fail("the clock stopped during the calibration");
                return;
            end
            previous = clock_count;
        end

        measured_final = trim;
        if (position != SETTLE + SEARCH)
            fail($sformatf("cal_mode spans %0d clocks, expected %0d", position, SETTLE + SEARCH));
        if (cal_done !== 1'b1)
            fail("cal_done low when cal_mode falls");
        if (since_release() > DONE_LIMIT)
            fail($sformatf("cal_done %0d clocks after the start, limit %0d", since_release(), DONE_LIMIT));
        if (trim !== expected_final)
            fail($sformatf("final trim %h, expected %h", trim, expected_final));
        $display("%-24s cal_mode %0d to %0d, cal_done %0d clocks after the start, trim %h", case_name,
                 bias_end, bias_end + position, since_release(), trim);
    endtask

    // -------------------------------------------------------------------------
    // Conversion
    // -------------------------------------------------------------------------

    logic [30:0] patterns [$];
    logic [30:0] short_patterns [$];

    task automatic build_patterns();
        int seed;
        seed = 5;
        for (int n = 0; n < 32; n++)
            patterns.push_back(thermometer(n));
        for (int n = 3; n < 32; n++)
            patterns.push_back(thermometer(n) & ~(31'd1 << (n - 3)));
        for (int n = 2; n < 32; n++)
            patterns.push_back(thermometer(n) & ~(31'd1 << (n - 2)));
        for (int n = 0; n < 29; n++)
            patterns.push_back(thermometer(n) | (31'd1 << (n + 2)));
        for (int n = 0; n < 30; n++)
            patterns.push_back(thermometer(n) | (31'd1 << (n + 1)));
        for (int n = 4; n < 28; n++)
            patterns.push_back(thermometer(n) & ~(31'd1 << (n - 4)) | (31'd1 << (n + 2)));
        patterns.push_back(thermometer(20) & ~(31'd3 << 10));
        patterns.push_back(thermometer(8) | (31'd3 << 20));
        patterns.push_back(31'h2AAAAAAA);
        patterns.push_back(31'h55555555);
        for (int i = 0; i < 64; i++)
            patterns.push_back(31'($random(seed)));
        for (int n = 0; n < 32; n += 3)
            short_patterns.push_back(thermometer(n));
        for (int n = 5; n < 31; n += 5)
            short_patterns.push_back(thermometer(n) & ~(31'd1 << (n - 3)));
    endtask

    // Each pattern stands for one clock, and the code monitor checks every
    // clock. Trim codes and the calibration outputs must hold meanwhile.
    task automatic convert(input logic full, input logic [31:0] codes);
        int checks_before;
        int count;
        checks_before = code_checks;
        count         = full ? patterns.size() : short_patterns.size();
        for (int i = 0; i < count; i++) begin
            input_therm = full ? patterns[i] : short_patterns[i];
            tick(1);
            if (trim !== codes)
                fail($sformatf("trim %h during conversion, expected %h", trim, codes));
            if (cal_mode !== 1'b0)
                fail("cal_mode high during conversion");
        end
        input_therm = '0;
        tick(3);
        if (code_checks - checks_before < count)
            fail($sformatf("only %0d codes checked for %0d patterns", code_checks - checks_before, count));
    endtask

    // -------------------------------------------------------------------------
    // Power-down after a calibration
    // -------------------------------------------------------------------------

    // With pd still high at cal_done the clock must stop, and after release
    // conversion resumes on the stored codes.
    task automatic check_pd_after_done(input logic [31:0] codes);
        int stopped_at;
        if (core_pd !== 1'b1)
            fail("core_pd low after cal_done with pd high");
        stopped_at = clock_count;
        tick(10);
        if (clock_count != stopped_at)
            fail($sformatf("%0d clocks under core_pd", clock_count - stopped_at));
        if (trim !== codes)
            fail($sformatf("trim %h under core_pd, expected %h", trim, codes));
        pd = 1'b0;
        tick(4);
        if (clock_count - stopped_at < 2)
            fail("the clock does not resume after pd release");
        if (cal_done !== 1'b1 || cal_mode !== 1'b0)
            fail("a calibration follows pd release");
        convert(1'b0, codes);
    endtask

    // -------------------------------------------------------------------------
    // Cases
    // -------------------------------------------------------------------------

    // Offset for code c sits 64 - 8c eighths, moved by up to half a step
    // inside that code's window so that both window edges are met.
    logic [0:7][7:0] nudge = '{-4, 3, -1, 2, 0, -3, 1, -2};

    task automatic code_case(input string name, input logic [0:7][3:0] codes);
        logic [0:7][7:0] values;
        begin_case(name);
        for (int m = 0; m < 8; m++)
            values[m] = 64 - 8 * codes[m] + $signed(nudge[m]);
        set_offsets(values, 0);
        reset_pulse(1'b1, 1'b0);
        follow_calibration(-1, -1, 1'b1);
        for (int m = 0; m < 8; m++) begin
            if (expected_final[4*m +: 4] !== 4'(codes[m]))
                fail($sformatf("reference stores %0d for P%0d, expected %0d", expected_final[4*m +: 4], m, codes[m]));
            if (measured_final[4*m +: 4] !== 4'(codes[m]))
                fail($sformatf("P%0d stores %0d, expected %0d", m, measured_final[4*m +: 4], codes[m]));
        end
        convert(1'b0, expected_final);
        end_case();
    endtask

    localparam int COUPLING = 3;

    logic [0:7][7:0] coupled_offsets = '{12, -20, 30, -6, -30, 18, 4, -12};

    logic [31:0] undisturbed;

    task automatic pd_case(input string name, input int pd_at);
        begin_case(name);
        set_offsets(coupled_offsets, COUPLING);
        reset_pulse(1'b1, pd_at < 0);
        follow_calibration(pd_at, -1, 1'b1);
        if (measured_final !== undisturbed)
            fail($sformatf("trim %h, undisturbed run %h", measured_final, undisturbed));
        check_pd_after_done(undisturbed);
        end_case();
    endtask

    task automatic reset_case(input string name, input int reset_at, input logic pd_level);
        begin_case(name);
        set_offsets(coupled_offsets, COUPLING);
        reset_pulse(1'b1, pd_level);
        follow_calibration(-1, reset_at, 1'b1);
        if (cal_mode !== 1'b1)
            fail("no calibration to abort");
        reset_pulse(1'b1, pd_level);
        follow_calibration(-1, -1, 1'b1);
        if (measured_final !== undisturbed)
            fail($sformatf("trim %h after the rerun, undisturbed run %h", measured_final, undisturbed));
        if (pd_level)
            check_pd_after_done(undisturbed);
        else
            convert(1'b0, undisturbed);
        end_case();
    endtask

    logic [0:7][7:0] smoke_offsets = '{0, 10, -10, 21, -27, 3, -5, 49};
    logic [0:7][3:0] smoke_codes   = '{8, 7, 9, 5, 11, 8, 9, 2};

    initial begin
        build_patterns();
        #1 rst_n = 1'b0;

        // every code, both orders across neighbours
        code_case("codes_0_to_7",    '{0, 1, 2, 3, 4, 5, 6, 7});
        code_case("codes_8_to_15",   '{8, 9, 10, 11, 12, 13, 14, 15});
        code_case("codes_15_to_8",   '{15, 14, 13, 12, 11, 10, 9, 8});
        code_case("codes_7_to_0",    '{7, 6, 5, 4, 3, 2, 1, 0});
        code_case("codes_alternate", '{0, 15, 1, 14, 2, 13, 3, 12});

        // offsets of the co-simulation smoke bench
        begin_case("smoke_offsets");
        set_offsets(smoke_offsets, 0);
        reset_pulse(1'b1, 1'b0);
        follow_calibration(-1, -1, 1'b1);
        for (int m = 0; m < 8; m++)
            if (measured_final[4*m +: 4] !== 4'(smoke_codes[m]))
                fail($sformatf("P%0d stores %0d, expected %0d", m, measured_final[4*m +: 4], smoke_codes[m]));
        end_case();

        // neighbour coupling, second pass
        begin_case("coupling");
        set_offsets(coupled_offsets, COUPLING);
        reset_pulse(1'b1, 1'b0);
        follow_calibration(-1, -1, 1'b1);
        if (expected_pass_one === expected_final)
            fail("the reference's second pass changes no code");
        if (measured_pass_one === measured_final)
            fail($sformatf("pass 2 changes no code, %h", measured_final));
        if (measured_pass_one !== expected_pass_one)
            fail($sformatf("pass 1 stores %h, expected %h", measured_pass_one, expected_pass_one));
        $display("%s: pass 1 %h, pass 2 %h", case_name, measured_pass_one, measured_final);
        undisturbed = expected_final;
        convert(1'b0, undisturbed);
        end_case();

        // power-down at reset release and in each group of each pass
        pd_case("pd_at_release", -1);
        pd_case("pd_pass1_group0", SETTLE + 0 * 12 + 5);
        pd_case("pd_pass1_group1", SETTLE + 1 * 12 + 5);
        pd_case("pd_pass2_group0", SETTLE + 2 * 12 + 5);
        pd_case("pd_pass2_group1", SETTLE + 3 * 12 + 5);

        // reset during the calibration
        reset_case("reset_in_settling", 3, 1'b1);
        reset_case("reset_in_pass2", SETTLE + 2 * 12 + 4, 1'b0);

        // start from a later rising edge
        begin_case("later_start");
        set_offsets(coupled_offsets, COUPLING);
        reset_pulse(1'b0, 1'b0);
        convert(1'b0, {8{4'd8}});
        if (cal_done !== 1'b0 || cal_mode !== 1'b0)
            fail("calibration without a start request");
        cal_start     = 1'b1;
        release_count = clock_count;
        follow_calibration(-1, -1, 1'b0);
        if (measured_final !== undisturbed)
            fail($sformatf("trim %h, undisturbed run %h", measured_final, undisturbed));
        end_case();

        // encoder, clean and bubbled codes
        begin_case("encoder");
        for (int n = 0; n < 32; n++) begin
            if (encode(thermometer(n)) != n)
                fail($sformatf("reference codes clean %0d as %0d", n, encode(thermometer(n))));
            if (n >= 3 && encode(thermometer(n) & ~(31'd1 << (n - 3))) != n)
                fail($sformatf("reference codes %0d with a low bubble wrongly", n));
            if (n < 29 && encode(thermometer(n) | (31'd1 << (n + 2))) != n)
                fail($sformatf("reference codes %0d with a high bubble wrongly", n));
        end
        if (encode(thermometer(20) & ~(31'd3 << 10)) != 10)
            fail("reference does not cut a double bubble");
        set_offsets(smoke_offsets, 0);
        reset_pulse(1'b0, 1'b0);
        convert(1'b1, {8{4'd8}});
        end_case();

        $display("code checks %0d", code_checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
