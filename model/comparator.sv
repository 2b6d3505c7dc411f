// Real-number model of the guided-trip comparator for chip simulation. The trip
// point is the offset plus the trim code times the DAC step, moved half a step
// against the sign while CENTER is high. The preamp output is a charge that
// integrates gm times the overdrive and is held within +-Q by the output clamp,
// and OUT follows its sign t0 later, so a step from beyond the clamp takes
// t0 + Q / (gm * overdrive). Each mode has its own parameters, taken from block
// runs at one corner; +comparator_params=FILE reads them as "name value" lines.
`timescale 1ns / 1ps

module comparator_model #(
    parameter real FAST_OFFSET_MV = 0.0,
    parameter real FAST_STEP_MV   = 0.0,
    parameter real FAST_T0_NS     = 0.0,
    parameter real FAST_Q_FC      = 0.0,
    parameter real FAST_GM_US     = 0.0,
    parameter real LP_OFFSET_MV   = 0.0,
    parameter real LP_STEP_MV     = 0.0,
    parameter real LP_T0_NS       = 0.0,
    parameter real LP_Q_FC        = 0.0,
    parameter real LP_GM_US       = 0.0
) (
    input  real        inp,
    input  real        inn,
    input  logic       fast,
    input  logic [4:0] trim,
    input  logic       center,
    output logic       out
);

    // parameters of each mode, index 1 fast and 0 low power
    real offset_mv[2];
    real step_mv[2];
    real t0_ns[2];
    real q_fc[2];
    real gm_us[2];

    // preamp output charge (fC) and the integration step (ns)
    real q = 0.0;
    real last_q;
    real tick_ns;

    // trip point (mV)
    wire         mode = fast;
    wire  real   sign = trim[4] ? -1.0 : 1.0;
    wire  real   code = sign * trim[3:0];
    wire  real   trip_mv = offset_mv[mode] + step_mv[mode] * code - (center ? sign * step_mv[mode] / 2.0 : 0.0);
    wire  real   overdrive_mv = (inp - inn) * 1.0e3 - trip_mv;

    initial begin
        string path;
        offset_mv[1] = FAST_OFFSET_MV;
        step_mv[1]   = FAST_STEP_MV;
        t0_ns[1]     = FAST_T0_NS;
        q_fc[1]      = FAST_Q_FC;
        gm_us[1]     = FAST_GM_US;
        offset_mv[0] = LP_OFFSET_MV;
        step_mv[0]   = LP_STEP_MV;
        t0_ns[0]     = LP_T0_NS;
        q_fc[0]      = LP_Q_FC;
        gm_us[0]     = LP_GM_US;
        if ($value$plusargs("comparator_params=%s", path))
            read_parameters(path);
        for (int index = 0; index < 2; index++)
            if (!(step_mv[index] > 0.0 && t0_ns[index] > 0.0 && q_fc[index] > 0.0 && gm_us[index] > 0.0))
                $fatal(1, "comparator_model: the %s parameters are not set (step %g mV, t0 %g ns, Q %g fC, gm %g uS)",
                       index ? "fast" : "low-power", step_mv[index], t0_ns[index], q_fc[index], gm_us[index]);

        // preamp: dq/dt = gm * overdrive, held within +-Q by the clamp
        // (uS * mV * ns = 1e-18 C, hence the 1e-3 to fC)
        // back end: OUT follows the sign of q, t0 after q crosses zero
        out <= #(t0_ns[mode]) 1'b0;
        forever begin
            tick_ns = t0_ns[mode] / 50.0;
            #(tick_ns);
            last_q = q;
            q = q + gm_us[mode] * overdrive_mv * tick_ns * 1.0e-3;
            if (q > q_fc[mode])
                q = q_fc[mode];
            else if (q < -q_fc[mode])
                q = -q_fc[mode];
            if ((q > 0.0) != (last_q > 0.0))
                out <= #(t0_ns[mode] - tick_ns * q / (q - last_q)) (q > 0.0);
        end
    end

    // every name must appear once, and nothing else may; # starts a comment
    task automatic read_parameters(input string path);
        int    file;
        int    count;
        int    seen;
        int    bit_index;
        string line;
        string name;
        string rest;
        real   value;
        string names[10] = '{"fast.offset_mv", "fast.step_mv", "fast.t0_ns", "fast.q_fc", "fast.gm_us",
                             "lp.offset_mv", "lp.step_mv", "lp.t0_ns", "lp.q_fc", "lp.gm_us"};
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "comparator_model: cannot read %s", path);
        seen = 0;
        while ($fgets(line, file) > 0) begin
            if ($sscanf(line, "%s", name) != 1 || name.substr(0, 0) == "#")
                continue;
            rest = "";
            count = $sscanf(line, "%s %f %s", name, value, rest);
            if (count != 2 && !(count == 3 && rest.substr(0, 0) == "#"))
                $fatal(1, "comparator_model: %s has a line that is not \"name value\": %s", path, line);
            bit_index = -1;
            foreach (names[index])
                if (name == names[index])
                    bit_index = index;
            if (bit_index < 0)
                $fatal(1, "comparator_model: %s has an unknown parameter %s", path, name);
            case (bit_index % 5)
                0: offset_mv[bit_index < 5] = value;
                1: step_mv[bit_index < 5]   = value;
                2: t0_ns[bit_index < 5]     = value;
                3: q_fc[bit_index < 5]      = value;
                4: gm_us[bit_index < 5]     = value;
            endcase
            if (seen & (1 << bit_index))
                $fatal(1, "comparator_model: %s gives %s twice", path, name);
            seen |= 1 << bit_index;
        end
        $fclose(file);
        if (seen != 10'h3ff)
            $fatal(1, "comparator_model: %s lacks some of the ten parameters (found mask %h)", path, seen);
    endtask

endmodule
