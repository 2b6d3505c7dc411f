// Self-checking bench of trim_search around the comparator model
`timescale 1ns / 1ps

module logic_bench;

    // Model parameters come from the runner, which reads them from the
    // parameter files. The late model is the review's comparator, whose
    // every answer arrives close to a clock period after its trial.
    parameter real FAST_OFFSET_MV           = 0.0;
    parameter real FAST_STEP_MV             = 0.0;
    parameter real FAST_GM_US               = 0.0;
    parameter real FAST_IMAX_UA             = 0.0;
    parameter real FAST_RISE_T0_NS          = 0.0;
    parameter real FAST_RISE_Q_FC           = 0.0;
    parameter real FAST_RISE_TAU_NS         = 0.0;
    parameter real FAST_FALL_T0_NS          = 0.0;
    parameter real FAST_FALL_Q_FC           = 0.0;
    parameter real FAST_FALL_TAU_NS         = 0.0;
    parameter real LP_OFFSET_MV             = 0.0;
    parameter real LP_STEP_MV               = 0.0;
    parameter real LP_GM_US                 = 0.0;
    parameter real LP_IMAX_UA               = 0.0;
    parameter real LP_RISE_T0_NS            = 0.0;
    parameter real LP_RISE_Q_FC             = 0.0;
    parameter real LP_RISE_TAU_NS           = 0.0;
    parameter real LP_FALL_T0_NS            = 0.0;
    parameter real LP_FALL_Q_FC             = 0.0;
    parameter real LP_FALL_TAU_NS           = 0.0;
    parameter real LATE_FAST_OFFSET_MV      = 0.0;
    parameter real LATE_FAST_STEP_MV        = 0.0;
    parameter real LATE_FAST_GM_US          = 0.0;
    parameter real LATE_FAST_IMAX_UA        = 0.0;
    parameter real LATE_FAST_RISE_T0_NS     = 0.0;
    parameter real LATE_FAST_RISE_Q_FC      = 0.0;
    parameter real LATE_FAST_RISE_TAU_NS    = 0.0;
    parameter real LATE_FAST_FALL_T0_NS     = 0.0;
    parameter real LATE_FAST_FALL_Q_FC      = 0.0;
    parameter real LATE_FAST_FALL_TAU_NS    = 0.0;
    parameter real LATE_LP_OFFSET_MV        = 0.0;
    parameter real LATE_LP_STEP_MV          = 0.0;
    parameter real LATE_LP_GM_US            = 0.0;
    parameter real LATE_LP_IMAX_UA          = 0.0;
    parameter real LATE_LP_RISE_T0_NS       = 0.0;
    parameter real LATE_LP_RISE_Q_FC        = 0.0;
    parameter real LATE_LP_RISE_TAU_NS      = 0.0;
    parameter real LATE_LP_FALL_T0_NS       = 0.0;
    parameter real LATE_LP_FALL_Q_FC        = 0.0;
    parameter real LATE_LP_FALL_TAU_NS      = 0.0;
    parameter int  SEED = 1;
    parameter int  CYCLE_LIMIT = 100000;

    localparam real FAST_PERIOD_NS = 1000.0;
    localparam real LP_PERIOD_NS   = 20000.0;
    localparam real COMMON_MODE    = 0.3;

    // Near a step boundary the decisive trial's answer takes the model this
    // fraction of a period: half for the design's promise at 0.4 mV, and
    // close to a whole period in the review's case.
    localparam real NEAR_FRACTION = 0.5;
    localparam real LATE_FRACTION = 0.95;

    // Edges counted from a request's rise: the first synchroniser flop takes
    // it at edge 1 and the search acts at edge 3.
    localparam int ACT_EDGE    = 3;
    localparam int CENTER_EDGE = ACT_EDGE + 10;
    localparam int DONE_EDGE   = ACT_EDGE + 12;
    localparam int LAST_ABORT  = 9;
    localparam int WAIT_LIMIT  = 40;

    // A spurious search would start within ACT_EDGE edges and end within
    // DONE_EDGE, so outputs that stay put this long show none.
    localparam int STEADY_CYCLES = DONE_EDGE + 3;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       cal_start = 1'b0;
    logic       trim_load = 1'b0;
    logic [4:0] trim_in = 5'd0;
    logic [1:0] hyst_in = 2'b00;
    logic       fast = 1'b1;
    logic       late = 1'b0;
    real        inp = COMMON_MODE;
    real        inn = COMMON_MODE;
    wire  [4:0] trim;
    wire  [1:0] hyst;
    wire        center;
    wire        cal_busy;
    wire        cal_done;
    wire        main_out;
    wire        late_out;
    wire        comp = late ? late_out : main_out;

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

    // Both models see every input, and the one not in use is held in low
    // power.
    comparator_model #(
        .FAST_OFFSET_MV(FAST_OFFSET_MV), .FAST_STEP_MV(FAST_STEP_MV), .FAST_GM_US(FAST_GM_US),
        .FAST_IMAX_UA(FAST_IMAX_UA), .FAST_RISE_T0_NS(FAST_RISE_T0_NS), .FAST_RISE_Q_FC(FAST_RISE_Q_FC),
        .FAST_RISE_TAU_NS(FAST_RISE_TAU_NS), .FAST_FALL_T0_NS(FAST_FALL_T0_NS),
        .FAST_FALL_Q_FC(FAST_FALL_Q_FC), .FAST_FALL_TAU_NS(FAST_FALL_TAU_NS), .LP_OFFSET_MV(LP_OFFSET_MV),
        .LP_STEP_MV(LP_STEP_MV), .LP_GM_US(LP_GM_US), .LP_IMAX_UA(LP_IMAX_UA), .LP_RISE_T0_NS(LP_RISE_T0_NS),
        .LP_RISE_Q_FC(LP_RISE_Q_FC), .LP_RISE_TAU_NS(LP_RISE_TAU_NS), .LP_FALL_T0_NS(LP_FALL_T0_NS),
        .LP_FALL_Q_FC(LP_FALL_Q_FC), .LP_FALL_TAU_NS(LP_FALL_TAU_NS)
    ) main_model (
        .inp(inp), .inn(inn), .fast(fast && !late), .trim(trim), .center(center), .hyst(hyst), .out(main_out)
    );

    comparator_model #(
        .FAST_OFFSET_MV(LATE_FAST_OFFSET_MV), .FAST_STEP_MV(LATE_FAST_STEP_MV), .FAST_GM_US(LATE_FAST_GM_US),
        .FAST_IMAX_UA(LATE_FAST_IMAX_UA), .FAST_RISE_T0_NS(LATE_FAST_RISE_T0_NS),
        .FAST_RISE_Q_FC(LATE_FAST_RISE_Q_FC), .FAST_RISE_TAU_NS(LATE_FAST_RISE_TAU_NS),
        .FAST_FALL_T0_NS(LATE_FAST_FALL_T0_NS), .FAST_FALL_Q_FC(LATE_FAST_FALL_Q_FC),
        .FAST_FALL_TAU_NS(LATE_FAST_FALL_TAU_NS), .LP_OFFSET_MV(LATE_LP_OFFSET_MV),
        .LP_STEP_MV(LATE_LP_STEP_MV), .LP_GM_US(LATE_LP_GM_US), .LP_IMAX_UA(LATE_LP_IMAX_UA),
        .LP_RISE_T0_NS(LATE_LP_RISE_T0_NS), .LP_RISE_Q_FC(LATE_LP_RISE_Q_FC),
        .LP_RISE_TAU_NS(LATE_LP_RISE_TAU_NS), .LP_FALL_T0_NS(LATE_LP_FALL_T0_NS),
        .LP_FALL_Q_FC(LATE_LP_FALL_Q_FC), .LP_FALL_TAU_NS(LATE_LP_FALL_TAU_NS)
    ) late_model (
        .inp(inp), .inn(inn), .fast(fast && late), .trim(trim), .center(center), .hyst(hyst), .out(late_out)
    );

    // clock
    // The count is raised before the edge, so it already includes an edge
    // when any process wakes on it.
    real period_ns = FAST_PERIOD_NS;
    int  edges = 0;

    always begin
        #(period_ns / 2.0);
        edges = edges + 1;
        clk = 1'b1;
        #(period_ns / 2.0);
        clk = 1'b0;
    end

    // model in use, edges indexed 1 rising and 0 falling
    real offset_mv;
    real step_mv;
    real gm_us;
    real imax_ua;
    real t0_ns[2];
    real q_fc[2];
    real tau_ns[2];
    string model_name;

    task automatic set_model(input real offset, input real step, input real gm, input real imax, input real rise_t0,
                             input real rise_q, input real rise_tau, input real fall_t0, input real fall_q,
                             input real fall_tau);
        offset_mv = offset; step_mv = step; gm_us = gm; imax_ua = imax;
        t0_ns[1] = rise_t0; q_fc[1] = rise_q; tau_ns[1] = rise_tau;
        t0_ns[0] = fall_t0; q_fc[0] = fall_q; tau_ns[0] = fall_tau;
    endtask

    task automatic select_model(input bit late_model, input bit fast_mode);
        @(negedge clk);
        late = late_model;
        fast = fast_mode;
        period_ns = fast_mode ? FAST_PERIOD_NS : LP_PERIOD_NS;
        case ({late_model, fast_mode})
            2'b01: set_model(FAST_OFFSET_MV, FAST_STEP_MV, FAST_GM_US, FAST_IMAX_UA, FAST_RISE_T0_NS, FAST_RISE_Q_FC,
                             FAST_RISE_TAU_NS, FAST_FALL_T0_NS, FAST_FALL_Q_FC, FAST_FALL_TAU_NS);
            2'b00: set_model(LP_OFFSET_MV, LP_STEP_MV, LP_GM_US, LP_IMAX_UA, LP_RISE_T0_NS, LP_RISE_Q_FC,
                             LP_RISE_TAU_NS, LP_FALL_T0_NS, LP_FALL_Q_FC, LP_FALL_TAU_NS);
            2'b11: set_model(LATE_FAST_OFFSET_MV, LATE_FAST_STEP_MV, LATE_FAST_GM_US, LATE_FAST_IMAX_UA,
                             LATE_FAST_RISE_T0_NS, LATE_FAST_RISE_Q_FC, LATE_FAST_RISE_TAU_NS, LATE_FAST_FALL_T0_NS,
                             LATE_FAST_FALL_Q_FC, LATE_FAST_FALL_TAU_NS);
            default: set_model(LATE_LP_OFFSET_MV, LATE_LP_STEP_MV, LATE_LP_GM_US, LATE_LP_IMAX_UA,
                               LATE_LP_RISE_T0_NS, LATE_LP_RISE_Q_FC, LATE_LP_RISE_TAU_NS, LATE_LP_FALL_T0_NS,
                               LATE_LP_FALL_Q_FC, LATE_LP_FALL_TAU_NS);
        endcase
        model_name = fast_mode ? "fast" : "lp";
        model_name = {model_name, late_model ? " late" : " main"};
        if (!(step_mv > 0.0 && gm_us > 0.0 && imax_ua > 0.0 && q_fc[0] > 0.0 && q_fc[1] > 0.0 && tau_ns[0] > 0.0
              && tau_ns[1] > 0.0))
            $fatal(1, "logic_bench: the %s model has no step, gm, imax, Q or tau", model_name);

        // An idle model follows the inputs in low power, so its answers
        // can be in flight for a low-power t0 and a period. They must land
        // before the first case; the late model's take 18 fast periods.
        #(LP_PERIOD_NS + (late_model ? max_of(LATE_LP_RISE_T0_NS, LATE_LP_FALL_T0_NS)
                                     : max_of(LP_RISE_T0_NS, LP_FALL_T0_NS)));
        repeat (3) @(negedge clk);
    endtask

    function automatic real max_of(input real first, input real second);
        return first > second ? first : second;
    endfunction

    // overdrive of the search's closest trial, the distance to the nearest
    // boundary between two codes
    function automatic real closest_overdrive_mv(input real offset_value);
        real distance;
        real closest;
        closest = 1.0e9;
        for (int magnitude = 0; magnitude < 15; magnitude++) begin
            distance = offset_value - (magnitude + 0.5) * step_mv;
            if (distance < 0.0) distance = -distance;
            if (distance < closest) closest = distance;
            distance = offset_value + (magnitude + 0.5) * step_mv;
            if (distance < 0.0) distance = -distance;
            if (distance < closest) closest = distance;
        end
        return closest;
    endfunction

    // The model's law, as its header states it: from the far clamp an edge
    // takes t0 + T, where Q = current * (T - tau * (1 - exp(-T / tau))).
    function automatic real law_charge(input int direction, input real time_ns, input real current_ua);
        return current_ua * (time_ns - tau_ns[direction] * (1.0 - $exp(-time_ns / tau_ns[direction])));
    endfunction

    // slower edge's delay at an overdrive
    function automatic real model_delay_ns(input real overdrive_mv);
        real current_ua;
        real low;
        real high;
        real slowest;
        slowest = 0.0;
        current_ua = imax_ua * $tanh(gm_us * overdrive_mv * 1.0e-3 / imax_ua);
        for (int direction = 0; direction < 2; direction++) begin
            low = 0.0;
            high = q_fc[direction] / current_ua + tau_ns[direction];
            while (law_charge(direction, high, current_ua) < q_fc[direction]) high = 2.0 * high;
            repeat (60) begin
                if (law_charge(direction, (low + high) / 2.0, current_ua) < q_fc[direction])
                    low = (low + high) / 2.0;
                else
                    high = (low + high) / 2.0;
            end
            if (t0_ns[direction] + high > slowest) slowest = t0_ns[direction] + high;
        end
        return slowest;
    endfunction

    // overdrive at which the slower edge takes the given fraction of a period
    function automatic real overdrive_for(input real fraction);
        real time_ns;
        real current_ua;
        real largest;
        largest = 0.0;
        for (int direction = 0; direction < 2; direction++) begin
            time_ns = fraction * period_ns - t0_ns[direction];
            if (time_ns <= 0.0)
                $fatal(1, "logic_bench: the %s model's t0 of %.1f ns leaves no overdrive for %.2f of a period",
                       model_name, t0_ns[direction], fraction);
            current_ua = q_fc[direction] / (time_ns - tau_ns[direction] * (1.0 - $exp(-time_ns / tau_ns[direction])));
            if (current_ua >= imax_ua)
                $fatal(1, "logic_bench: the %s model cannot decide within %.2f of a period", model_name, fraction);
            if (imax_ua * $atanh(current_ua / imax_ua) / gm_us * 1.0e3 > largest)
                largest = imax_ua * $atanh(current_ua / imax_ua) / gm_us * 1.0e3;
        end
        return largest;
    endfunction

    // fixed-seed phases
    integer seed = SEED;

    function automatic real random_phase;
        return 0.02 + 0.96 * $dist_uniform(seed, 0, 9999) / 9999.0;
    endfunction

    // Waits for the given edge, then a random part of the period.
    task automatic after_edge(input int target);
        while (edges < target) @(posedge clk);
        #(random_phase() * period_ns);
    endtask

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

    function automatic int signed_code(input logic [4:0] code);
        return code[4] ? -int'(code[3:0]) : int'(code[3:0]);
    endfunction

    function automatic string code_text(input int code);
        return $sformatf("%s%0d", code < 0 ? "-" : "+", code < 0 ? -code : code);
    endfunction

    // nearest code to an offset, within the DAC's range
    function automatic int nearest_code(input real offset_value);
        int value;
        value = $rtoi($floor(-offset_value / step_mv + 0.5));
        if (value > 15) value = 15;
        if (value < -15) value = -15;
        return value;
    endfunction

    function automatic bit state_is(input logic [4:0] code, input logic busy, input logic half, input logic done);
        return trim === code && cal_busy === busy && center === half && cal_done === done;
    endfunction

    // Holds the inputs for count cycles and requires the outputs to stay put.
    task automatic require_steady(input int count, input logic [4:0] code, input logic done, input string what);
        int changed;
        changed = 0;
        repeat (count) begin
            @(negedge clk);
            if (!state_is(code, 1'b0, 1'b0, done)) changed++;
        end
        require(changed == 0, $sformatf("%s_changed_on_%0d_cycles", what, changed));
    endtask

    // Raises cal_start at a random phase after the given edge, for two
    // periods, the datasheet's shortest request, unless hold is set. Returns
    // the edge count at the rise.
    task automatic request_search(input bit hold, input int target, output int rise_edge);
        after_edge(target);
        rise_edge = edges;
        cal_start = 1'b1;
        if (!hold)
            fork
                #(2.0 * period_ns) cal_start = 1'b0;
            join_none
    endtask

    // Follows a search edge by edge from the request's rise: the edges where
    // cal_busy rose, center fell and cal_done rose, or -1.
    task automatic follow_search(input int rise_edge, output int busy_edge, output int center_edge,
                                 output int done_edge);
        busy_edge = -1;
        center_edge = -1;
        done_edge = -1;
        while (done_edge < 0 && edges - rise_edge < WAIT_LIMIT) begin
            @(negedge clk);
            if (busy_edge < 0 && cal_busy === 1'b1) begin
                busy_edge = edges - rise_edge;
                require(state_is(5'd0, 1'b1, 1'b1, 1'b0), $sformatf("start_state=%b/%b/%b/%b",
                        trim, center, cal_busy, cal_done));
            end
            if (busy_edge >= 0 && center_edge < 0 && center !== 1'b1) center_edge = edges - rise_edge;
            if (busy_edge >= 0 && cal_done === 1'b1) begin
                done_edge = edges - rise_edge;
                require(cal_busy === 1'b0 && center === 1'b0, "busy_at_done");
            end
        end
        require(busy_edge == ACT_EDGE, $sformatf("busy_at_edge_%0d", busy_edge));
        require(center_edge == CENTER_EDGE, $sformatf("center_low_at_edge_%0d", center_edge));
        require(done_edge == DONE_EDGE, $sformatf("done_at_edge_%0d", done_edge));
    endtask

    function automatic string edges_text(input int busy_edge, input int center_edge, input int done_edge);
        return $sformatf("edges=%0d/%0d/%0d", busy_edge, center_edge, done_edge);
    endfunction

    // search cases
    // The bench moves the trip point by the input difference, so offset is
    // the model's own offset less that difference. The closest trial's
    // overdrive sets the delay printed with each case.
    task automatic set_offset(input real offset_value);
        inp = COMMON_MODE + (offset_mv - offset_value) * 1.0e-3;
    endtask

    task automatic search_case(input string group, input real offset_value);
        int rise_edge;
        int busy_edge;
        int center_edge;
        int done_edge;
        int expected;
        int found;
        real trip_mv;
        bit saturated;
        real overdrive_mv;

        begin_case();
        set_offset(offset_value);
        request_search(1'b0, edges + 1, rise_edge);
        follow_search(rise_edge, busy_edge, center_edge, done_edge);
        expected = nearest_code(offset_value);
        found = signed_code(trim);
        trip_mv = offset_value + step_mv * found;
        saturated = offset_value > 15.5 * step_mv || offset_value < -15.5 * step_mv;
        overdrive_mv = closest_overdrive_mv(offset_value);
        require(found == expected, $sformatf("expected=%s", code_text(expected)));
        if (!saturated)
            require(trip_mv <= step_mv / 2.0 && trip_mv >= -step_mv / 2.0, "trip_beyond_half_step");
        end_case($sformatf("%s %s offset=%+.3fmV overdrive=%.3fmV delay=%.0fns code=%s trip=%+.3fmV %s",
                           group, model_name, offset_value, overdrive_mv, model_delay_ns(overdrive_mv),
                           code_text(found), trip_mv, edges_text(busy_edge, center_edge, done_edge)));
    endtask

    // both sides of every boundary between two codes
    task automatic boundary_sweep;
        real overdrive_mv;
        real boundary;
        overdrive_mv = overdrive_for(NEAR_FRACTION);
        for (int magnitude = 0; magnitude < 15; magnitude++)
            for (int side = -1; side <= 1; side += 2) begin
                boundary = side * (magnitude + 0.5) * step_mv;
                search_case("boundary", boundary - overdrive_mv);
                search_case("boundary", boundary + overdrive_mv);
            end
    endtask

    // The boundary sweep ends on every code, so only offsets beyond the
    // range remain.
    task automatic saturated_cases;
        search_case("saturated", 17.0 * step_mv);
        search_case("saturated", -17.0 * step_mv);
    endtask

    // the review's case: every answer close to a period late, offset just
    // below the first boundary, the major carry and the last boundary
    task automatic late_cases;
        real overdrive_mv;
        overdrive_mv = overdrive_for(LATE_FRACTION);
        for (int side = -1; side <= 1; side += 2) begin
            search_case("late", side * 0.5 * step_mv - overdrive_mv);
            search_case("late", side * 7.5 * step_mv - overdrive_mv);
            search_case("late", side * 14.5 * step_mv - overdrive_mv);
        end
    endtask

    // trim_load cases
    // trim_load is high for two periods and trim_in stable for three from the
    // rise, as the datasheet asks, then trim_in takes the opposite code, so a
    // capture outside that window shows.
    task automatic pulse_load(input logic [4:0] code, input int target, output int rise_edge);
        after_edge(target);
        rise_edge = edges;
        trim_in = code;
        trim_load = 1'b1;
        fork
            #(2.0 * period_ns) trim_load = 1'b0;
            #(3.0 * period_ns) trim_in = ~code;
        join_none
    endtask

    task automatic load_case(input logic [4:0] code);
        int rise_edge;
        int load_edge;
        logic [4:0] previous;
        begin_case();
        previous = trim;
        require(previous !== code, "code_already_there");
        pulse_load(code, edges + 1, rise_edge);
        load_edge = -1;
        while (edges - rise_edge < ACT_EDGE + 3) begin
            @(negedge clk);
            if (load_edge < 0 && trim === code) load_edge = edges - rise_edge;
        end
        require(load_edge == ACT_EDGE, $sformatf("loaded_at_edge_%0d", load_edge));
        require(state_is(code, 1'b0, 1'b0, 1'b0), $sformatf("readback=%b", trim));
        require_steady(5, code, 1'b0, "held_code");
        end_case($sformatf("load %s writes %b over %b and reads it back, edge=%0d",
                           model_name, code, previous, load_edge));
    endtask

    // trim_load rising after search edge abort_edge lands three edges later,
    // at search edge 12 at the latest, while the search is still busy.
    task automatic abort_case(input int abort_edge, input logic [4:0] code);
        int start_edge;
        int rise_edge;
        bit busy_before;
        begin_case();
        set_offset(4.7 * step_mv);
        request_search(1'b0, edges + 1, start_edge);
        pulse_load(code, start_edge + ACT_EDGE + abort_edge, rise_edge);
        while (edges < rise_edge + ACT_EDGE - 1) @(negedge clk);
        busy_before = cal_busy === 1'b1;
        require(busy_before, "not_busy_before_abort");
        @(negedge clk);
        require(state_is(code, 1'b0, 1'b0, 1'b0), $sformatf("after_abort=%b/%b/%b/%b",
                trim, center, cal_busy, cal_done));
        require_steady(STEADY_CYCLES, code, 1'b0, "after_abort");
        end_case($sformatf("abort %s trim_load after search edge %0d writes %b and ends the search",
                           model_name, abort_edge, code));
    endtask

    // both rise in the same cycle: the load wins and the start is spent
    task automatic load_with_start_case(input logic [4:0] code);
        int rise_edge;
        begin_case();
        set_offset(-2.7 * step_mv);
        pulse_load(code, edges + 1, rise_edge);
        cal_start = 1'b1;
        while (edges < rise_edge + ACT_EDGE) @(negedge clk);
        @(negedge clk);
        require(state_is(code, 1'b0, 1'b0, 1'b0), $sformatf("state=%b/%b/%b/%b",
                trim, center, cal_busy, cal_done));
        require_steady(STEADY_CYCLES, code, 1'b0, "start_held_after_load");
        after_edge(edges + 1);
        cal_start = 1'b0;
        require_steady(3, code, 1'b0, "after_start_fell");
        end_case($sformatf("load_start %s trim_load and cal_start together load %b and start nothing",
                           model_name, code));
    endtask

    // cal_start held high past cal_done
    task automatic held_start_case;
        int rise_edge;
        int busy_edge;
        int center_edge;
        int done_edge;
        logic [4:0] found;
        begin_case();
        set_offset(-3.3 * step_mv);
        request_search(1'b1, edges + 1, rise_edge);
        follow_search(rise_edge, busy_edge, center_edge, done_edge);
        found = trim;
        require(signed_code(found) == 3, "code");
        require_steady(STEADY_CYCLES, found, 1'b1, "held_request");
        after_edge(edges + 1);
        cal_start = 1'b0;
        require_steady(5, found, 1'b1, "after_release");
        end_case($sformatf("held_start %s cal_start held past cal_done starts no second search, code=%s %s",
                           model_name, code_text(signed_code(found)),
                           edges_text(busy_edge, center_edge, done_edge)));
    endtask

    // A second request rising after search edge pulse_edge reaches the search
    // by edge 12 at the latest, while it is busy, and is dropped.
    task automatic busy_start_case(input int pulse_edge);
        int rise_edge;
        int busy_edge;
        int center_edge;
        int done_edge;
        logic [4:0] found;
        begin_case();
        set_offset(9.3 * step_mv);
        request_search(1'b0, edges + 1, rise_edge);
        fork
            begin
                after_edge(rise_edge + ACT_EDGE + pulse_edge);
                cal_start = 1'b1;
                #(2.0 * period_ns) cal_start = 1'b0;
            end
            follow_search(rise_edge, busy_edge, center_edge, done_edge);
        join
        found = trim;
        require(signed_code(found) == -9, "code");
        require_steady(STEADY_CYCLES, found, 1'b1, "after_done");
        end_case($sformatf("busy_start %s cal_start after search edge %0d is ignored, code=%s %s",
                           model_name, pulse_edge, code_text(signed_code(found)),
                           edges_text(busy_edge, center_edge, done_edge)));
    endtask

    // HYST cases
    // hyst must be 00 whenever cal_busy is high. Each change of either is
    // checked 1 ps later, once both have settled.
    int hyst_leaks = 0;

    always @(hyst or cal_busy) begin
        #0.001;
        if (cal_busy === 1'b1 && hyst !== 2'b00) hyst_leaks++;
    end

    // While idle, hyst follows hyst_in at once.
    task automatic hyst_idle_case;
        logic [1:0] settings[4] = '{2'b01, 2'b11, 2'b10, 2'b00};
        begin_case();
        foreach (settings[index]) begin
            after_edge(edges + 1);
            hyst_in = settings[index];
            #0.001;
            require(hyst === settings[index], $sformatf("hyst_%b_for_%b", hyst, settings[index]));
        end
        end_case($sformatf("hyst_idle %s hyst follows hyst_in while idle", model_name));
    endtask

    // A search with HYST at 11 finds the code that it finds at 00, because
    // the comparator sees hyst, which holds 00 while the search runs.
    task automatic hyst_search_case(input real offset_value);
        int rise_edge;
        int busy_edge;
        int center_edge;
        int done_edge;
        int found[2];
        int leaks_before;
        logic [1:0] settings[2] = '{2'b00, 2'b11};
        begin_case();
        set_offset(offset_value);
        leaks_before = hyst_leaks;
        foreach (settings[index]) begin
            after_edge(edges + 1);
            hyst_in = settings[index];
            request_search(1'b0, edges + 1, rise_edge);
            follow_search(rise_edge, busy_edge, center_edge, done_edge);
            found[index] = signed_code(trim);
            require(hyst === settings[index], $sformatf("hyst_%b_after_done", hyst));
        end
        require(found[1] == found[0], $sformatf("code_%s_at_11", code_text(found[1])));
        require(found[0] == nearest_code(offset_value), $sformatf("expected=%s", code_text(nearest_code(offset_value))));
        require(hyst_leaks == leaks_before, "hyst_not_00_while_busy");
        after_edge(edges + 1);
        hyst_in = 2'b00;
        end_case($sformatf("hyst_search %s offset=%+.3fmV code=%s at HYST 00, %s at 11", model_name, offset_value,
                           code_text(found[0]), code_text(found[1])));
    endtask

    // hyst_in changed after search edge change_edge reaches hyst only on the
    // edge that raises cal_done.
    task automatic hyst_change_case(input int change_edge, input logic [1:0] setting);
        int rise_edge;
        int busy_edge;
        int center_edge;
        int done_edge;
        int hyst_edge;
        int leaks_before;
        begin_case();
        set_offset(-5.4 * step_mv);
        leaks_before = hyst_leaks;
        request_search(1'b0, edges + 1, rise_edge);
        fork
            begin
                after_edge(rise_edge + ACT_EDGE + change_edge);
                hyst_in = setting;
            end
            begin
                while (hyst !== setting && edges - rise_edge < WAIT_LIMIT) @(hyst or clk);
                hyst_edge = hyst === setting ? edges - rise_edge : -1;
            end
            follow_search(rise_edge, busy_edge, center_edge, done_edge);
        join
        require(hyst_edge == DONE_EDGE, $sformatf("hyst_at_edge_%0d", hyst_edge));
        require(hyst_leaks == leaks_before, "hyst_not_00_while_busy");
        after_edge(edges + 1);
        hyst_in = 2'b00;
        end_case($sformatf("hyst_change %s hyst_in %b after search edge %0d reaches hyst at edge %0d %s", model_name,
                           setting, change_edge, hyst_edge, edges_text(busy_edge, center_edge, done_edge)));
    endtask

    // boundaries on both sides, near the top of the range and at the carry
    task automatic hyst_search_cases;
        real overdrive_mv;
        overdrive_mv = overdrive_for(NEAR_FRACTION);
        hyst_search_case(0.5 * step_mv + overdrive_mv);
        hyst_search_case(-2.5 * step_mv - overdrive_mv);
        hyst_search_case(7.5 * step_mv - overdrive_mv);
        hyst_search_case(-11.5 * step_mv + overdrive_mv);
    endtask

    // searches at one mode's clock, with its model parameters
    task automatic search_cases(input bit fast_mode);
        select_model(1'b0, fast_mode);
        boundary_sweep();
        saturated_cases();
        hyst_search_cases();
        select_model(1'b1, fast_mode);
        late_cases();
    endtask

    // The handshakes count edges and do not depend on the clock rate, so
    // they run once, at the fast clock, to save bench time.
    task automatic handshake_cases;
        select_model(1'b0, 1'b1);
        load_case(5'b10101);
        load_case(5'b01111);
        load_case(5'b11111);
        load_case(5'b10000);
        load_case(5'b00000);
        abort_case(0, 5'b01010);
        abort_case(5, 5'b11001);
        abort_case(LAST_ABORT, 5'b00110);
        load_with_start_case(5'b10011);
        held_start_case();
        busy_start_case(2);
        busy_start_case(LAST_ABORT);
        hyst_idle_case();
        hyst_change_case(0, 2'b11);
        hyst_change_case(6, 2'b10);
        hyst_change_case(11, 2'b01);
    endtask

    // run
    initial begin
        repeat (3) @(negedge clk);
        after_edge(edges + 1);
        rst_n = 1'b1;
        repeat (3) @(negedge clk);

        search_cases(1'b1);
        handshake_cases();
        search_cases(1'b0);

        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        $finish;
    end

    // A hung run stops by cycle count, so the runner sees no summary.
    initial begin
        repeat (CYCLE_LIMIT) @(posedge clk);
        $fatal(1, "logic_bench: cycle limit of %0d reached", CYCLE_LIMIT);
    end

endmodule
