// Self-checking Icarus testbench for trim_search
`timescale 1ns / 1ps

module trim_search_tb;

    parameter real PERIOD = 1000.0;
    parameter real ANSWER_DELAY_SHORT = 0.90;
    parameter real ANSWER_DELAY_LONG = 0.95;
    parameter int SEARCH_CYCLES = 12;
    parameter int SYNC_CYCLES = 2;
    parameter int CENTER_CYCLES = 10;
    parameter int WAIT_LIMIT = 40;

    localparam real TOLERANCE = 1.0e-9;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       cal_start = 1'b0;
    logic       comp = 1'b0;
    logic       trim_load = 1'b0;
    logic [4:0] trim_in = 5'd0;
    logic [1:0] hyst_in = 2'b00;
    wire  [4:0] trim;
    wire  [1:0] hyst;
    wire        center;
    wire        cal_busy;
    wire        cal_done;

    trim_search dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .cal_start(cal_start),
        .comp     (comp),
        .trim_load(trim_load),
        .trim_in  (trim_in),
        .hyst_in  (hyst_in),
        .trim     (trim),
        .hyst     (hyst),
        .center   (center),
        .cal_busy (cal_busy),
        .cal_done (cal_done)
    );

    always #(PERIOD / 2.0) clk = !clk;

    // comparator stand-in, offset and trip point in DAC steps
    real offset = 0.0;
    real answer_delay = ANSWER_DELAY_SHORT;

    function automatic real trip_point(input logic [4:0] code, input logic half, input real offset_value);
        real direction;
        direction = code[4] ? -1.0 : 1.0;
        return offset_value + direction * code[3:0] - (half ? direction * 0.5 : 0.0);
    endfunction

    always @(trim or center or offset)
        comp <= #(answer_delay * PERIOD) (trip_point(trim, center, offset) < 0.0);

    // bookkeeping
    int failures = 0;
    int cases = 0;
    int case_errors;
    string case_notes;

    task automatic begin_case;
        case_errors = 0;
        case_notes = "";
    endtask

    task automatic require(input bit condition, input string what);
        if (!condition) begin
            case_errors++;
            case_notes = {case_notes, " ", what};
        end
    endtask

    task automatic end_case(input string name);
        cases++;
        if (case_errors == 0) begin
            $display("PASS %s", name);
        end else begin
            failures++;
            $display("FAIL %s:%s", name, case_notes);
        end
    endtask

    function automatic string code_text(input logic [4:0] code);
        return $sformatf("%s%0d", code[4] ? "-" : "+", code[3:0]);
    endfunction

    function automatic logic [4:0] nearest_code(input real offset_value);
        real target;
        int value;
        target = -offset_value;
        value = $rtoi(target >= 0.0 ? target + 0.5 : target - 0.5);
        if (value > 15) value = 15;
        if (value < -15) value = -15;
        return value < 0 ? {1'b1, 4'(-value)} : {1'b0, 4'(value)};
    endfunction

    // Icarus 13 can return 1 from $isunknown of a known concatenation, so we
    // test for X and Z with a reduction instead.
    function automatic bit has_unknown(input logic [7:0] value);
        return (^value) === 1'bx;
    endfunction

    // unknown outputs after the first reset
    bit watch_unknown = 1'b0;
    int unknown_events = 0;

    always @(trim or center or cal_busy or cal_done or posedge clk)
        if (watch_unknown && has_unknown({trim, center, cal_busy, cal_done}))
            unknown_events++;

    // search sequence
    // Raises cal_start for one period and checks the cycle profile edge by edge
    // from the edge that acts on it. With hold set, cal_start stays high.
    task automatic run_search(input bit hold, output int cycles);
        @(negedge clk);
        cal_start = 1'b1;
        @(negedge clk);
        if (!hold) cal_start = 1'b0;
        repeat (SYNC_CYCLES) @(negedge clk);
        require(cal_busy === 1'b1 && center === 1'b1 && cal_done === 1'b0 && trim === 5'd0,
                $sformatf("start_state=%b/%b/%b/%b", trim, center, cal_busy, cal_done));
        cycles = 0;
        while (cal_done !== 1'b1 && cycles < WAIT_LIMIT) begin
            @(negedge clk);
            cycles++;
            if (cycles <= SEARCH_CYCLES) begin
                require(center === (cycles < CENTER_CYCLES), $sformatf("center_at_%0d=%b", cycles, center));
                require(cal_busy === (cycles < SEARCH_CYCLES), $sformatf("busy_at_%0d=%b", cycles, cal_busy));
            end
        end
        require(cycles == SEARCH_CYCLES, $sformatf("cycles=%0d", cycles));
    endtask

    task automatic search_case(input real offset_value, input bit check_residual);
        int cycles;
        logic [4:0] expected;
        real residual;
        string name;
        string note;

        begin_case();
        offset = offset_value;
        repeat (2) @(negedge clk);
        run_search(1'b0, cycles);
        expected = nearest_code(offset_value);
        residual = trip_point(trim, 1'b0, offset_value);
        require(trim === expected, $sformatf("expected=%s", code_text(expected)));
        if (check_residual)
            require(residual <= 0.5 + TOLERANCE && residual >= -0.5 - TOLERANCE, "residual_above_half_step");
        require(center === 1'b0 && cal_busy === 1'b0, "not_idle_at_done");
        note = "";
        if (!check_residual) note = " saturated";
        name = $sformatf("search delay=%.2f offset=%+.2f code=%s residual=%+.2f cycles=%0d%s",
                         answer_delay, offset_value, code_text(trim), residual, cycles, note);
        end_case(name);
    endtask

    task automatic load_code(input logic [4:0] code);
        @(negedge clk);
        trim_in = code;
        trim_load = 1'b1;
        @(negedge clk);
        trim_load = 1'b0;
        repeat (SYNC_CYCLES) @(negedge clk);
    endtask

    task automatic require_idle_for(input int count, input logic [4:0] code, input logic done, input string what);
        int seen;
        seen = 0;
        repeat (count) begin
            @(negedge clk);
            if (cal_busy !== 1'b0 || center !== 1'b0 || cal_done !== done || trim !== code) seen++;
        end
        require(seen == 0, $sformatf("%s_changed_on_%0d_cycles", what, seen));
    endtask

    // sweeps
    task automatic boundary_sweep;
        int magnitude;
        for (magnitude = 0; magnitude <= 15; magnitude++) begin
            search_case(magnitude + 0.02, 1'b1);
            search_case(-(magnitude + 0.02), 1'b1);
            search_case(magnitude + 0.48, 1'b1);
            search_case(-(magnitude + 0.48), 1'b1);
            if (magnitude < 15) begin
                search_case(magnitude + 0.52, 1'b1);
                search_case(-(magnitude + 0.52), 1'b1);
                search_case(magnitude + 0.98, 1'b1);
                search_case(-(magnitude + 0.98), 1'b1);
            end
        end
        search_case(15.52, 1'b0);
        search_case(-15.52, 1'b0);
        search_case(18.0, 1'b0);
        search_case(-18.0, 1'b0);
    endtask

    // sequences
    task automatic reset_case;
        begin_case();
        #1 rst_n = 1'b0;
        #1 require(!has_unknown({trim, center, cal_busy, cal_done}), "unknown_in_reset");
        require(trim === 5'd0 && center === 1'b0 && cal_busy === 1'b0 && cal_done === 1'b0, "not_cleared_in_reset");
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        watch_unknown = 1'b1;
        require_idle_for(5, 5'd0, 1'b0, "idle_after_reset");
        require(!has_unknown({trim, center, cal_busy, cal_done}), "unknown_after_reset");
        end_case("reset clears every output before the first edge");
    endtask

    task automatic reset_during_search_case;
        begin_case();
        offset = -6.3;
        @(negedge clk);
        cal_start = 1'b1;
        @(negedge clk);
        cal_start = 1'b0;
        repeat (SYNC_CYCLES + 5) @(negedge clk);
        require(cal_busy === 1'b1, "not_busy_before_reset");
        #(PERIOD / 4.0) rst_n = 1'b0;
        #1 require(trim === 5'd0 && center === 1'b0 && cal_busy === 1'b0 && cal_done === 1'b0,
                   "not_cleared_between_edges");
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        require_idle_for(WAIT_LIMIT, 5'd0, 1'b0, "after_reset");
        end_case("reset during a search clears it between edges");
    endtask

    task automatic load_case(input logic [4:0] code);
        begin_case();
        load_code(code);
        require(trim === code, $sformatf("readback=%b", trim));
        require_idle_for(5, code, 1'b0, "held_code");
        end_case($sformatf("trim_load writes and reads back %b", code));
    endtask

    task automatic load_clears_done_case;
        int cycles;
        begin_case();
        offset = 2.3;
        run_search(1'b0, cycles);
        require(cal_done === 1'b1, "no_done");
        require_idle_for(5, trim, 1'b1, "done_held");
        load_code(5'b10110);
        require(cal_done === 1'b0 && trim === 5'b10110, "done_not_cleared");
        end_case("cal_done stays high until trim_load clears it");
    endtask

    // trim_load rises after search edge abort_cycle and acts SYNC_CYCLES + 1
    // edges later, so the search must still be busy just before that edge.
    task automatic load_aborts_case(input int abort_cycle);
        begin_case();
        offset = 4.7;
        @(negedge clk);
        cal_start = 1'b1;
        @(negedge clk);
        cal_start = 1'b0;
        repeat (SYNC_CYCLES + abort_cycle) @(negedge clk);
        trim_in = 5'b01010;
        trim_load = 1'b1;
        @(negedge clk);
        trim_load = 1'b0;
        repeat (SYNC_CYCLES - 1) @(negedge clk);
        require(cal_busy === 1'b1, "not_busy_before_abort");
        @(negedge clk);
        require(trim === 5'b01010 && cal_busy === 1'b0 && center === 1'b0 && cal_done === 1'b0,
                $sformatf("after_abort=%b/%b/%b/%b", trim, center, cal_busy, cal_done));
        require_idle_for(WAIT_LIMIT, 5'b01010, 1'b0, "after_abort");
        end_case($sformatf("trim_load aborts a search after %0d cycles", abort_cycle));
    endtask

    task automatic load_beats_start_case;
        begin_case();
        @(negedge clk);
        trim_in = 5'b10011;
        trim_load = 1'b1;
        cal_start = 1'b1;
        @(negedge clk);
        trim_load = 1'b0;
        repeat (SYNC_CYCLES) @(negedge clk);
        require(trim === 5'b10011 && cal_busy === 1'b0, "start_won");
        require_idle_for(WAIT_LIMIT, 5'b10011, 1'b0, "start_held_after_load");
        cal_start = 1'b0;
        end_case("trim_load wins over a start in the same cycle");
    endtask

    task automatic held_start_case;
        int cycles;
        logic [4:0] found;
        begin_case();
        offset = -3.3;
        run_search(1'b1, cycles);
        found = trim;
        require(cal_done === 1'b1, "no_done");
        require_idle_for(WAIT_LIMIT, found, 1'b1, "held_request");
        @(negedge clk);
        cal_start = 1'b0;
        require_idle_for(3, found, 1'b1, "after_release");
        offset = 7.3;
        run_search(1'b0, cycles);
        require(trim === nearest_code(offset), "second_search_code");
        end_case("cal_start held past cal_done starts no second search");
    endtask

    task automatic start_while_busy_case(input int pulse_cycle, input bit hold);
        int cycles;
        logic [4:0] found;
        string note;
        begin_case();
        offset = 9.3;
        @(negedge clk);
        cal_start = 1'b1;
        @(negedge clk);
        cal_start = 1'b0;
        repeat (SYNC_CYCLES) @(negedge clk);
        cycles = 0;
        while (cal_done !== 1'b1 && cycles < WAIT_LIMIT) begin
            if (cycles == pulse_cycle) cal_start = 1'b1;
            if (cycles == pulse_cycle + 1 && !hold) cal_start = 1'b0;
            @(negedge clk);
            cycles++;
        end
        require(cycles == SEARCH_CYCLES, $sformatf("cycles=%0d", cycles));
        found = trim;
        require(found === nearest_code(offset), "code");
        require_idle_for(WAIT_LIMIT, found, 1'b1, "after_done");
        cal_start = 1'b0;
        note = "";
        if (hold) note = " and held";
        end_case($sformatf("start edge after %0d busy cycles%s is ignored", pulse_cycle, note));
    endtask

    // A start edge after search edge 10 reaches the logic once the search
    // has ended, so a second search follows one cycle after cal_done.
    task automatic start_at_end_case;
        int cycles;
        int done_cycles;
        begin_case();
        offset = -5.3;
        @(negedge clk);
        cal_start = 1'b1;
        @(negedge clk);
        cal_start = 1'b0;
        repeat (SYNC_CYCLES) @(negedge clk);
        cycles = 0;
        done_cycles = 0;
        while (cycles < 2 * SEARCH_CYCLES + 1) begin
            if (cycles == SEARCH_CYCLES - 2) cal_start = 1'b1;
            if (cycles == SEARCH_CYCLES) cal_start = 1'b0;
            @(negedge clk);
            cycles++;
            if (cal_done === 1'b1) done_cycles++;
            if (cycles == SEARCH_CYCLES)
                require(cal_done === 1'b1 && cal_busy === 1'b0 && trim === nearest_code(offset), "first_search");
            if (cycles == SEARCH_CYCLES + 1)
                require(cal_busy === 1'b1 && center === 1'b1 && trim === 5'd0, "no_second_search");
        end
        require(cal_done === 1'b1 && trim === nearest_code(offset), "second_search");
        require(done_cycles == 2, $sformatf("done_cycles=%0d", done_cycles));
        end_case("start edge after 10 busy cycles starts the next search after cal_done");
    endtask

    // run
    initial begin
        reset_case();

        answer_delay = ANSWER_DELAY_SHORT;
        boundary_sweep();
        answer_delay = ANSWER_DELAY_LONG;
        boundary_sweep();

        load_case(5'b10101);
        load_case(5'b01111);
        load_case(5'b11111);
        load_case(5'b10000);
        load_case(5'b00000);
        load_clears_done_case();
        load_aborts_case(1);
        load_aborts_case(6);
        load_aborts_case(9);
        load_beats_start_case();
        held_start_case();
        start_while_busy_case(3, 1'b0);
        start_while_busy_case(8, 1'b1);
        start_while_busy_case(9, 1'b1);
        start_at_end_case();
        reset_during_search_case();

        begin_case();
        require(unknown_events == 0, $sformatf("unknown_events=%0d", unknown_events));
        end_case("no unknown output after the first reset");

        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        $finish;
    end

    // Stop a hung run by cycle count so the runner sees no summary line.
    initial begin
        repeat (100000) @(posedge clk);
        $fatal(1, "trim_search_tb: cycle limit reached");
    end

endmodule
