// Real-number model of the guided-trip comparator for chip simulation.
//
//   trip    = offset + step * code - (CENTER ? sign * step / 2 : 0) + (OUT ? -1 : 1) * units(HYST) * step / 2
//   current = imax * tanh(gm * (INP - INN - trip) / imax)
//   di/dt   = (current - i) / tau        current into the preamp output, through the folding branch
//   dq/dt   = i,  -Q_rise <= q <= Q_fall  preamp output charge, held by the clamp with i at zero
//   OUT     = q > 0, t0 after q crosses zero
//
// A step from beyond the clamp therefore takes t0 + T, where
// Q = current * (T - tau * (1 - exp(-T / tau))). The rising and falling edges
// have their own t0, Q and tau, and each mode its own parameters, taken from
// block runs at one corner; +comparator_params=FILE reads them as "name value" lines.
`timescale 1ns / 1ps

module comparator_model #(
    parameter real FAST_OFFSET_MV   = 0.0,
    parameter real FAST_STEP_MV     = 0.0,
    parameter real FAST_GM_US       = 0.0,
    parameter real FAST_IMAX_UA     = 0.0,
    parameter real FAST_RISE_T0_NS  = 0.0,
    parameter real FAST_RISE_Q_FC   = 0.0,
    parameter real FAST_RISE_TAU_NS = 0.0,
    parameter real FAST_FALL_T0_NS  = 0.0,
    parameter real FAST_FALL_Q_FC   = 0.0,
    parameter real FAST_FALL_TAU_NS = 0.0,
    parameter real LP_OFFSET_MV     = 0.0,
    parameter real LP_STEP_MV       = 0.0,
    parameter real LP_GM_US         = 0.0,
    parameter real LP_IMAX_UA       = 0.0,
    parameter real LP_RISE_T0_NS    = 0.0,
    parameter real LP_RISE_Q_FC     = 0.0,
    parameter real LP_RISE_TAU_NS   = 0.0,
    parameter real LP_FALL_T0_NS    = 0.0,
    parameter real LP_FALL_Q_FC     = 0.0,
    parameter real LP_FALL_TAU_NS   = 0.0
) (
    input  real        inp,
    input  real        inn,
    input  logic       fast,
    input  logic [4:0] trim,
    input  logic       center,
    input  logic [1:0] hyst,
    output logic       out
);

    localparam int FALL = 0;
    localparam int RISE = 1;

    // A waiting time that stands for never. It must fit the 64-bit delay of
    // the 1 ps time precision.
    localparam real NEVER_NS = 1.0e9;

    // hysteresis pull units, one DAC base unit (half a step) each, taken
    // from the quiet folding node
    function automatic int hysteresis_units(input logic [1:0] setting);
        case (setting)
            2'b00:   return 0;
            2'b01:   return 6;
            2'b10:   return 12;
            default: return 24;
        endcase
    endfunction

    // parameters, index 1 fast and 0 low power, then the edge
    real offset_mv[2];
    real step_mv[2];
    real gm_us[2];
    real imax_ua[2];
    real t0_ns[2][2];
    real q_fc[2][2];
    real tau_ns[2][2];

    // Trip point (mV). The state below is moved on as soon as an input
    // changes, so it reads the ports here rather than through continuous
    // assignments, which may not have settled by then.
    function automatic real trip_mv(input int index);
        real sign;
        sign = trim[4] ? -1.0 : 1.0;
        return offset_mv[index] + step_mv[index] * sign * trim[3:0] - (center ? sign * step_mv[index] / 2.0 : 0.0)
               + (out ? -1.0 : 1.0) * hysteresis_units(hyst) * step_mv[index] / 2.0;
    endfunction

    // State: the charge q (fC) and current i (uA) of the preamp output, the
    // side that q last crossed to, and the drive that has held since
    // last_ns. uA * ns = fC.
    real q;
    real i;
    bit  side;
    real last_ns;
    real drive_ua;
    real drive_tau_ns;
    int  drive_mode;

    function automatic int edge_of(input real current);
        return current >= 0.0 ? RISE : FALL;
    endfunction

    function automatic bit pinned(input real charge, input real current, input int index);
        return (charge <= -q_fc[index][RISE] && current <= 0.0) || (charge >= q_fc[index][FALL] && current >= 0.0);
    endfunction

    function automatic real charge_after(input real time_ns);
        return q + drive_ua * time_ns + (i - drive_ua) * drive_tau_ns * (1.0 - $exp(-time_ns / drive_tau_ns));
    endfunction

    // First time in (0, limit] at which q reaches target under the present
    // drive, or -1. q turns at most once, where i passes zero, so each of
    // its two monotonic pieces holds at most one such time.
    function automatic real time_to(input real target, input real limit);
        real pieces[3];
        int  count;
        real low;
        real high;
        real middle;
        pieces[0] = 0.0;
        count = 1;
        if (i * drive_ua < 0.0 && drive_tau_ns * $ln((drive_ua - i) / drive_ua) < limit)
            pieces[count++] = drive_tau_ns * $ln((drive_ua - i) / drive_ua);
        pieces[count++] = limit;
        for (int piece = 0; piece + 1 < count; piece++) begin
            low = pieces[piece];
            high = pieces[piece + 1];
            if (charge_after(low) != target && (charge_after(low) - target) * (charge_after(high) - target) <= 0.0) begin
                repeat (100) begin
                    middle = (low + high) / 2.0;
                    if ((charge_after(low) - target) * (charge_after(middle) - target) <= 0.0)
                        high = middle;
                    else
                        low = middle;
                end
                if (high > 0.0)
                    return high;
            end
        end
        return -1.0;
    endfunction

    // Time to the next crossing or clamp under the present drive. It lands
    // 1 ps late, so that q is past its target when the wait ends.
    function automatic real next_event_ns;
        real wait_ns;
        real reach_ns;
        wait_ns = NEVER_NS;
        if (pinned(q, drive_ua, drive_mode))
            return wait_ns;
        reach_ns = time_to(0.0, NEVER_NS);
        if (reach_ns > 0.0 && reach_ns < wait_ns) wait_ns = reach_ns;
        reach_ns = time_to(-q_fc[drive_mode][RISE], NEVER_NS);
        if (reach_ns > 0.0 && reach_ns < wait_ns) wait_ns = reach_ns;
        reach_ns = time_to(q_fc[drive_mode][FALL], NEVER_NS);
        if (reach_ns > 0.0 && reach_ns < wait_ns) wait_ns = reach_ns;
        return wait_ns < NEVER_NS ? wait_ns + 1.0e-3 : wait_ns;
    endfunction

    // Moves the state on to now under the drive that held since last_ns,
    // schedules OUT on a crossing, then takes up the present drive.
    task automatic advance;
        real elapsed_ns;
        real cross_ns;
        int  direction;
        elapsed_ns = $realtime - last_ns;
        if (elapsed_ns > 0.0 && !pinned(q, drive_ua, drive_mode)) begin
            if ((charge_after(elapsed_ns) > 0.0) != side) begin
                cross_ns = time_to(0.0, elapsed_ns);
                if (cross_ns < 0.0)
                    cross_ns = elapsed_ns;
                side = !side;
                direction = side ? RISE : FALL;
                out <= #(cross_ns + t0_ns[drive_mode][direction] > elapsed_ns ?
                          cross_ns + t0_ns[drive_mode][direction] - elapsed_ns : 0.0) side;
            end
            q = charge_after(elapsed_ns);
            i = drive_ua + (i - drive_ua) * $exp(-elapsed_ns / drive_tau_ns);
        end
        last_ns = $realtime;

        // the clamp takes the current
        // an unknown FAST counts as low power
        drive_mode = fast === 1'b1;
        drive_ua = imax_ua[drive_mode] * $tanh(gm_us[drive_mode] * ((inp - inn) * 1.0e3 - trip_mv(drive_mode)) * 1.0e-3
                                                / imax_ua[drive_mode]);
        drive_tau_ns = tau_ns[drive_mode][edge_of(drive_ua)];
        if (q <= -q_fc[drive_mode][RISE]) q = -q_fc[drive_mode][RISE];
        if (q >= q_fc[drive_mode][FALL]) q = q_fc[drive_mode][FALL];
        if (pinned(q, drive_ua, drive_mode) || pinned(q, i, drive_mode))
            i = 0.0;
    endtask

    initial begin
        string path;
        real wait_ns;
        offset_mv[1] = FAST_OFFSET_MV;
        step_mv[1]   = FAST_STEP_MV;
        gm_us[1]     = FAST_GM_US;
        imax_ua[1]   = FAST_IMAX_UA;
        t0_ns[1][RISE]  = FAST_RISE_T0_NS;
        q_fc[1][RISE]   = FAST_RISE_Q_FC;
        tau_ns[1][RISE] = FAST_RISE_TAU_NS;
        t0_ns[1][FALL]  = FAST_FALL_T0_NS;
        q_fc[1][FALL]   = FAST_FALL_Q_FC;
        tau_ns[1][FALL] = FAST_FALL_TAU_NS;
        offset_mv[0] = LP_OFFSET_MV;
        step_mv[0]   = LP_STEP_MV;
        gm_us[0]     = LP_GM_US;
        imax_ua[0]   = LP_IMAX_UA;
        t0_ns[0][RISE]  = LP_RISE_T0_NS;
        q_fc[0][RISE]   = LP_RISE_Q_FC;
        tau_ns[0][RISE] = LP_RISE_TAU_NS;
        t0_ns[0][FALL]  = LP_FALL_T0_NS;
        q_fc[0][FALL]   = LP_FALL_Q_FC;
        tau_ns[0][FALL] = LP_FALL_TAU_NS;
        if ($value$plusargs("comparator_params=%s", path))
            read_parameters(path);
        for (int index = 0; index < 2; index++)
            for (int direction = 0; direction < 2; direction++)
                if (!(step_mv[index] > 0.0 && gm_us[index] > 0.0 && imax_ua[index] > 0.0 && t0_ns[index][direction] >= 0.0
                      && q_fc[index][direction] > 0.0 && tau_ns[index][direction] > 0.0))
                    $fatal(1, "comparator_model: the %s %s parameters are not set (step %g mV, gm %g uS, imax %g uA, t0 %g ns, Q %g fC, tau %g ns)",
                           index ? "fast" : "low-power", direction == RISE ? "rising" : "falling", step_mv[index], gm_us[index],
                           imax_ua[index], t0_ns[index][direction], q_fc[index][direction], tau_ns[index][direction]);

        // OUT low, with the charge on its lower clamp, from the time FAST is
        // known
        out = 1'b0;
        wait (fast === 1'b0 || fast === 1'b1);
        side = 1'b0;
        q = -q_fc[fast][RISE];
        i = 0.0;
        last_ns = $realtime;
        advance();

        // Each wait ends at the next crossing or clamp, or on a change of an
        // input, which changes the drive.
        forever begin
            wait_ns = next_event_ns();
            fork
                #(wait_ns);
                @(inp, inn, fast, trim, center, hyst, out);
            join_any
            disable fork;
            advance();
        end
    end

    // every name must appear once, and nothing else may; # starts a comment
    task automatic read_parameters(input string path);
        int    file;
        int    count;
        int    found;
        int    index;
        string line;
        string name;
        string rest;
        real   value;
        bit    seen[20];
        string names[10] = '{"offset_mv", "step_mv", "gm_us", "imax_ua", "rise_t0_ns", "rise_q_fc", "rise_tau_ns",
                             "fall_t0_ns", "fall_q_fc", "fall_tau_ns"};
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "comparator_model: cannot read %s", path);
        foreach (seen[position])
            seen[position] = 1'b0;
        while ($fgets(line, file) > 0) begin
            if ($sscanf(line, "%s", name) != 1 || name.substr(0, 0) == "#")
                continue;
            rest = "";
            count = $sscanf(line, "%s %f %s", name, value, rest);
            if (count != 2 && !(count == 3 && rest.substr(0, 0) == "#"))
                $fatal(1, "comparator_model: %s has a line that is not \"name value\": %s", path, line);
            found = -1;
            foreach (names[position]) begin
                if (name == {"fast.", names[position]})
                    found = position + 10;
                if (name == {"lp.", names[position]})
                    found = position;
            end
            if (found < 0)
                $fatal(1, "comparator_model: %s has an unknown parameter %s", path, name);
            if (seen[found])
                $fatal(1, "comparator_model: %s gives %s twice", path, name);
            seen[found] = 1'b1;
            index = found >= 10;
            case (found % 10)
                0: offset_mv[index] = value;
                1: step_mv[index] = value;
                2: gm_us[index] = value;
                3: imax_ua[index] = value;
                4: t0_ns[index][RISE] = value;
                5: q_fc[index][RISE] = value;
                6: tau_ns[index][RISE] = value;
                7: t0_ns[index][FALL] = value;
                8: q_fc[index][FALL] = value;
                9: tau_ns[index][FALL] = value;
            endcase
        end
        $fclose(file);
        foreach (seen[position])
            if (!seen[position])
                $fatal(1, "comparator_model: %s lacks %s%s", path, position >= 10 ? "fast." : "lp.", names[position % 10]);
    endtask

endmodule
