// Delay of the real-number model, fed the delay bench's 20 mV steps
`timescale 1ns / 1ps

module model_tb;

    localparam real COMMON_MODE = 0.3;
    localparam real OVERDRIVE = 0.02;
    localparam real FAR = 0.1;
    localparam real HOLD_NS = 2000.0;

    real        inp = COMMON_MODE;
    real        inn = COMMON_MODE;
    logic       fast = 1'b1;
    logic [4:0] trim = 5'd0;
    logic       center = 1'b0;
    wire        out;

    comparator_model model (.*);

    real trip;
    real start;
    real rise_ns;
    real fall_ns;

    // steps from 100 mV beyond the trip point to 20 mV on the other side
    initial begin
        trip = model.offset_mv[1] * 1.0e-3;

        inp = COMMON_MODE + trip - FAR;
        #(HOLD_NS);
        if (out !== 1'b0)
            $fatal(1, "model_tb: OUT is %b, not 0, 100 mV below the trip point", out);
        inp = COMMON_MODE + trip + OVERDRIVE;
        start = $realtime;
        @(posedge out);
        rise_ns = $realtime - start;

        #(HOLD_NS);
        inp = COMMON_MODE + trip + FAR;
        #(HOLD_NS);
        inp = COMMON_MODE + trip - OVERDRIVE;
        start = $realtime;
        @(negedge out);
        fall_ns = $realtime - start;

        $display("rise20_ns = %.4f", rise_ns);
        $display("fall20_ns = %.4f", fall_ns);
        $finish;
    end

    // a model that never decides must not hang the bench
    initial begin
        #(10.0 * HOLD_NS);
        $fatal(1, "model_tb: no decision within %.0f ns of a step", HOLD_NS);
    end

endmodule
