// Delays of the real-number model, fed the delay bench's steps, and its hysteresis under a slow triangle
`timescale 1ns / 1ps

module model_tb;

    localparam real COMMON_MODE = 0.3;
    localparam real FAR = 0.1;
    int OVERDRIVES_MV[3] = '{1, 20, 100};

    // each step's wait for its edge, and the hold on the far side before it,
    // in fast-mode time; low power takes 20 times as long
    localparam real HOLD_NS = 2000.0;
    localparam real SPAN_LP = 20.0;

    // The triangle moves 1e-5 mV/ns in fast mode (1e-6 in low power), so OUT
    // trails each trip point by less than 0.05 mV.
    localparam real TRIANGLE_STEP_MV = 0.01;
    localparam real TRIANGLE_DWELL_NS = 1000.0;

    real        inp = COMMON_MODE;
    real        inn = COMMON_MODE;
    logic       fast = 1'b1;
    logic [4:0] trim = 5'd0;
    logic       center = 1'b0;
    logic [1:0] hyst = 2'b00;
    wire        out;

    comparator_model model (.*);

    real trip;
    real span;
    real start;
    real delay_ns;
    bit  timed_out;

    task automatic settle(input real level);
        inp = COMMON_MODE + trip + level;
        #(HOLD_NS * span);
    endtask

    // Delay of one edge from 100 mV on the other side, or -1 if the model
    // gives none within the hold
    task automatic edge_delay(input bit rising, input real overdrive);
        settle(rising ? -FAR : FAR);
        if (out !== !rising)
            $fatal(1, "model_tb: OUT is %b, not %b, 100 mV %s the trip point", out, !rising, rising ? "below" : "above");
        inp = COMMON_MODE + trip + (rising ? overdrive : -overdrive);
        start = $realtime;
        timed_out = 1'b0;
        fork
            begin
                if (rising) @(posedge out); else @(negedge out);
            end
            #(HOLD_NS * span) timed_out = 1'b1;
        join_any
        disable fork;
        delay_ns = timed_out ? -1.0 : $realtime - start;
    endtask

    task automatic delays(input bit fast_mode);
        string name;
        real rise_ns;
        fast = fast_mode;
        span = fast_mode ? 1.0 : SPAN_LP;
        trip = model.offset_mv[fast_mode] * 1.0e-3;
        name = fast_mode ? "fast" : "lp";
        foreach (OVERDRIVES_MV[index]) begin
            edge_delay(1'b1, OVERDRIVES_MV[index] * 1.0e-3);
            rise_ns = delay_ns;
            edge_delay(1'b0, OVERDRIVES_MV[index] * 1.0e-3);
            $display("%s_rise%0d_ns = %.4f", name, OVERDRIVES_MV[index], rise_ns);
            $display("%s_fall%0d_ns = %.4f", name, OVERDRIVES_MV[index], delay_ns);
        end
    endtask

    // rising trip point less falling, in steps, from a slow triangle
    task automatic hysteresis(input bit fast_mode, input logic [1:0] setting);
        real step;
        real reach;
        real level;
        real rising_mv;
        real falling_mv;
        string name;
        fast = fast_mode;
        span = fast_mode ? 1.0 : SPAN_LP;
        trip = model.offset_mv[fast_mode] * 1.0e-3;
        step = model.step_mv[fast_mode];
        hyst = setting;
        reach = (model.hysteresis_units(setting) / 2.0 + 4.0) * step;
        rising_mv = 1.0e9;
        falling_mv = 1.0e9;
        settle(-reach * 1.0e-3);
        for (level = -reach; level <= reach; level += TRIANGLE_STEP_MV) begin
            inp = COMMON_MODE + trip + level * 1.0e-3;
            #(TRIANGLE_DWELL_NS * span);
            if (out === 1'b1 && rising_mv > 1.0e8) rising_mv = level;
        end
        for (level = reach; level >= -reach; level -= TRIANGLE_STEP_MV) begin
            inp = COMMON_MODE + trip + level * 1.0e-3;
            #(TRIANGLE_DWELL_NS * span);
            if (out === 1'b0 && falling_mv > 1.0e8) falling_mv = level;
        end
        if (rising_mv > 1.0e8 || falling_mv > 1.0e8)
            $fatal(1, "model_tb: OUT did not follow the triangle with HYST at %b", setting);
        name = fast_mode ? "fast" : "lp";
        $display("%s_hysteresis%b_steps = %.4f", name, setting, (rising_mv - falling_mv) / step);
        hyst = 2'b00;
    endtask

    initial begin
        delays(1'b1);
        delays(1'b0);
        if ($test$plusargs("hysteresis")) begin
            hysteresis(1'b1, 2'b00);
            hysteresis(1'b1, 2'b11);
            hysteresis(1'b0, 2'b00);
            hysteresis(1'b0, 2'b11);
        end
        $finish;
    end

endmodule
