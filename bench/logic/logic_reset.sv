// Reset test of trim_search: no unknown output from the assertion of reset on
`timescale 1ns / 1ps

module logic_reset;

    parameter int SEED = 3;
    parameter int CYCLE_LIMIT = 5000;

    localparam real PERIOD_NS = 1000.0;

    // two edges for the reset synchroniser, three to a search and twelve in
    // it, and a few more
    localparam int WATCH_CYCLES = 24;

    // Every input starts unknown, as at power-up, except hyst_in. It passes
    // straight to hyst while the search is idle, so an unknown pin would
    // show there whatever reset does; it toggles between known levels.
    logic       clk;
    logic       rst_n;
    logic       cal_start;
    logic       comp;
    logic       trim_load;
    logic [4:0] trim_in;
    logic [1:0] hyst_in = 2'b00;
    wire  [4:0] trim;
    wire  [1:0] hyst;
    wire        center;
    wire        cal_busy;
    wire        cal_done;

    trim_search search (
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

    // clock, held unknown until a case starts it
    bit clock_on = 1'b0;

    always begin
        wait (clock_on);
        #(PERIOD_NS / 2.0) clk = 1'b1;
        #(PERIOD_NS / 2.0) clk = 1'b0;
    end

    // Icarus 13 can return 1 from $isunknown of a known concatenation, so we
    // test for X and Z with a reduction instead.
    function automatic bit outputs_unknown;
        return (^{trim, center, cal_busy, cal_done, hyst}) === 1'bx;
    endfunction

    // Every clock edge and every output change is a check once watching is
    // set, the moment after reset is first asserted.
    bit watching = 1'b0;
    int checks = 0;
    int unknowns = 0;

    task automatic check;
        checks++;
        if (outputs_unknown()) unknowns++;
    endtask

    always @(clk or trim or center or cal_busy or cal_done or hyst)
        if (watching) check();

    // fixed-seed stimulus
    integer seed = SEED;

    function automatic logic random_level(input bit allow_unknown);
        int pick;
        pick = $dist_uniform(seed, 0, allow_unknown ? 2 : 1);
        return pick == 2 ? 1'bx : pick[0];
    endfunction

    function automatic real random_phase;
        return 0.02 + 0.96 * $dist_uniform(seed, 0, 9999) / 9999.0;
    endfunction

    // Inputs change at a random phase in every cycle while toggling is set,
    // unknown values included while unknown_inputs is set.
    bit toggling = 1'b0;
    bit unknown_inputs = 1'b0;

    always @(posedge clk)
        if (toggling) begin
            #(random_phase() * PERIOD_NS);
            cal_start = random_level(unknown_inputs);
            trim_load = random_level(unknown_inputs);
            comp = random_level(unknown_inputs);
            trim_in = {random_level(unknown_inputs), random_level(unknown_inputs), random_level(unknown_inputs),
                       random_level(unknown_inputs), random_level(unknown_inputs)};
            hyst_in = {random_level(1'b0), random_level(1'b0)};
        end

    // The comparator answers every trial after release, with a known level.
    bit answering = 1'b0;

    always @(posedge clk)
        if (answering) begin
            #(random_phase() * PERIOD_NS);
            comp = random_level(1'b0);
        end

    // bookkeeping
    int cases = 0;
    int total = 0;

    // Asserts reset with the inputs unknown and toggling, then releases it
    // at a random phase with cal_start and trim_load as given, and watches
    // the outputs for WATCH_CYCLES.
    task automatic release_case(input string name, input logic start_level, input logic load_level);
        int start_count;
        start_count = unknowns;
        unknown_inputs = 1'b1;
        toggling = 1'b1;
        repeat (4) @(posedge clk);
        toggling = 1'b0;
        @(posedge clk);
        @(negedge clk);
        cal_start = start_level;
        trim_load = load_level;
        trim_in = 5'b10110;
        comp = 1'b0;
        #(random_phase() * PERIOD_NS / 2.0);
        rst_n = 1'b1;
        answering = 1'b1;
        repeat (WATCH_CYCLES) @(negedge clk);
        answering = 1'b0;
        report(name, unknowns - start_count);
    endtask

    task automatic report(input string name, input int count);
        cases++;
        total += count;
        $display("%s reset %s unknowns=%0d", count == 0 ? "PASS" : "FAIL", name, count);
    endtask

    // run
    initial begin
        int start_count;

        // Power-up: reset asserted with the clock and every input unknown,
        // then the clock starts.
        #10 rst_n = 1'b0;
        #1 watching = 1'b1;
        start_count = unknowns;
        check();
        report("asserted_without_clock", unknowns - start_count);
        clk = 1'b0;
        clock_on = 1'b1;

        release_case("released_idle", 1'b0, 1'b0);
        rst_n = 1'b0;
        release_case("released_with_cal_start_high", 1'b1, 1'b0);
        rst_n = 1'b0;
        release_case("released_with_trim_load_high", 1'b0, 1'b1);
        rst_n = 1'b0;
        release_case("released_with_both_high", 1'b1, 1'b1);

        // Reset during a search, between edges, then released.
        start_count = unknowns;
        @(negedge clk);
        cal_start = 1'b0;
        trim_load = 1'b0;
        @(negedge clk);
        cal_start = 1'b1;
        answering = 1'b1;
        repeat (8) @(negedge clk);
        #(random_phase() * PERIOD_NS / 2.0);
        rst_n = 1'b0;
        answering = 1'b0;
        #1 check();
        report("asserted_during_search", unknowns - start_count);
        release_case("released_after_search", 1'b0, 1'b0);

        // A pulse shorter than a period, between two edges.
        start_count = unknowns;
        @(posedge clk);
        #(PERIOD_NS / 4.0) rst_n = 1'b0;
        #(PERIOD_NS / 4.0) rst_n = 1'b1;
        answering = 1'b1;
        repeat (WATCH_CYCLES) @(negedge clk);
        answering = 1'b0;
        report("short_pulse", unknowns - start_count);

        $display("cases = %0d", cases);
        $display("checks = %0d", checks);
        $display("reset_unknowns = %0d", total);
        $finish;
    end

    // A hung run stops by cycle count, so the runner sees no summary.
    initial begin
        wait (clock_on);
        repeat (CYCLE_LIMIT) @(posedge clk);
        $fatal(1, "logic_reset: cycle limit of %0d reached", CYCLE_LIMIT);
    end

endmodule
