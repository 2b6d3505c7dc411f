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
    real tick_ns;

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
        for (int mode = 0; mode < 2; mode++)
            if (!(step_mv[mode] > 0.0 && t0_ns[mode] > 0.0 && q_fc[mode] > 0.0 && gm_us[mode] > 0.0))
                $fatal(1, "comparator_model: the %s parameters are not set (step %g mV, t0 %g ns, Q %g fC, gm %g uS)",
                       mode ? "fast" : "low-power", step_mv[mode], t0_ns[mode], q_fc[mode], gm_us[mode]);
    end

    // every name must appear once, and nothing else may
    task automatic read_parameters(input string path);
        int    file;
        int    count;
        int    seen;
        string name;
        real   value;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "comparator_model: cannot read %s", path);
        seen = 0;
        while (!$feof(file)) begin
            count = $fscanf(file, "%s %f\n", name, value);
            if (count == 2) begin
                case (name)
                    "fast.offset_mv": begin offset_mv[1] = value; seen |= 1 << 0; end
                    "fast.step_mv":   begin step_mv[1]   = value; seen |= 1 << 1; end
                    "fast.t0_ns":     begin t0_ns[1]     = value; seen |= 1 << 2; end
                    "fast.q_fc":      begin q_fc[1]      = value; seen |= 1 << 3; end
                    "fast.gm_us":     begin gm_us[1]     = value; seen |= 1 << 4; end
                    "lp.offset_mv":   begin offset_mv[0] = value; seen |= 1 << 5; end
                    "lp.step_mv":     begin step_mv[0]   = value; seen |= 1 << 6; end
                    "lp.t0_ns":       begin t0_ns[0]     = value; seen |= 1 << 7; end
                    "lp.q_fc":        begin q_fc[0]      = value; seen |= 1 << 8; end
                    "lp.gm_us":       begin gm_us[0]     = value; seen |= 1 << 9; end
                    default: $fatal(1, "comparator_model: %s has an unknown parameter %s", path, name);
                endcase
            end else if (count > 0 || !$feof(file)) begin
                $fatal(1, "comparator_model: %s has a line that is not \"name value\"", path);
            end
        end
        $fclose(file);
        if (seen != 10'h3ff)
            $fatal(1, "comparator_model: %s lacks some of the ten parameters (found mask %h)", path, seen);
    endtask

    // trip point (mV)
    wire         mode = fast;
    wire  real   sign = trim[4] ? -1.0 : 1.0;
    wire  real   code = sign * trim[3:0];
    wire  real   trip_mv = offset_mv[mode] + step_mv[mode] * code - (center ? sign * step_mv[mode] / 2.0 : 0.0);
    wire  real   overdrive_mv = (inp - inn) * 1.0e3 - trip_mv;

    // preamp: dq/dt = gm * overdrive, held within +-Q by the clamp
    // (uS * mV * ns = 1e-18 C, hence the 1e-3 to fC)
    always begin
        tick_ns = t0_ns[mode] / 50.0;
        #(tick_ns);
        q = q + gm_us[mode] * overdrive_mv * tick_ns * 1.0e-3;
        if (q > q_fc[mode])
            q = q_fc[mode];
        else if (q < -q_fc[mode])
            q = -q_fc[mode];
    end

    // back end: OUT follows the sign of q after t0
    wire decision = q > 0.0;
    always begin
        out <= #(t0_ns[mode]) decision;
        @(decision);
    end

endmodule
