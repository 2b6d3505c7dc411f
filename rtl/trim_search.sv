// Offset calibration search for the comparator's trim DAC.
// A rising edge of cal_start while idle sets the code to +0 with the half-step
// unit (center) on, then decides the sign and magnitude bits 3 to 0 in turn.
// Each trim bit takes comp through one synchroniser flop, so the bit is itself the
// second stage and judges its own trial two edges after it was set. cal_start,
// trim_load and the release of rst_n come from the firmware's clock, and each
// passes two flops before the search sees it. hyst follows hyst_in except while
// cal_busy is high, when it is 00, so the found code centres the hysteresis.
//
//   edge               action
//   -2                 cal_start first sampled high
//   0                  code +0, center and cal_busy high
//   2                  sign decided, bit 3 trial
//   4, 6, 8            bits 3, 2, 1 decided, next bit trial
//   10                 bit 0 decided, center low
//   12                 cal_busy low, cal_done high (the final code settles)

module trim_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal_start,
    input  logic       comp,
    input  logic       trim_load,
    input  logic [4:0] trim_in,
    input  logic [1:0] hyst_in,
    output logic [4:0] trim,
    output logic [1:0] hyst,
    output logic       center,
    output logic       cal_busy,
    output logic       cal_done
);

    // reset, asserted at once and released on the clock
    logic [1:0] reset_sync;
    wire        reset_n = reset_sync[1];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    // synchronisers, then the previous value for the edge detectors
    // The chains clear to 0, so a request that is high when reset is
    // released counts as a rising edge rather than being lost.
    logic [2:0] start_sync;
    logic [2:0] load_sync;
    logic       comp_sample;
    logic [3:0] cycle;

    wire start_request = start_sync[1] && !start_sync[2];
    wire load_request  = load_sync[1] && !load_sync[2];
    wire sign = trim[4];

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            start_sync  <= 3'b000;
            load_sync   <= 3'b000;
            comp_sample <= 1'b0;
        end else begin
            start_sync  <= {start_sync[1:0], cal_start};
            load_sync   <= {load_sync[1:0], trim_load};
            comp_sample <= comp;
        end
    end

    // hysteresis off while busy
    assign hyst = cal_busy ? 2'b00 : hyst_in;

    // search
    // trim_in is taken straight from the pins on load_request, so the firmware
    // must hold it for three periods after raising trim_load.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            trim     <= 5'd0;
            center   <= 1'b0;
            cal_busy <= 1'b0;
            cal_done <= 1'b0;
            cycle    <= 4'd0;
        end else if (load_request) begin
            trim     <= trim_in;
            center   <= 1'b0;
            cal_busy <= 1'b0;
            cal_done <= 1'b0;
        end else if (!cal_busy) begin
            if (start_request) begin
                trim     <= 5'd0;
                center   <= 1'b1;
                cal_busy <= 1'b1;
                cal_done <= 1'b0;
                cycle    <= 4'd0;
            end
        end else begin
            cycle <= cycle + 4'd1;

            // decisions on odd counts
            case (cycle)
                4'd1: begin
                    trim[4] <= !comp_sample;
                    trim[3] <= 1'b1;
                end
                4'd3: begin
                    trim[3] <= comp_sample ^ sign;
                    trim[2] <= 1'b1;
                end
                4'd5: begin
                    trim[2] <= comp_sample ^ sign;
                    trim[1] <= 1'b1;
                end
                4'd7: begin
                    trim[1] <= comp_sample ^ sign;
                    trim[0] <= 1'b1;
                end
                4'd9: begin
                    trim[0] <= comp_sample ^ sign;
                    center  <= 1'b0;
                end
                4'd11: begin
                    cal_busy <= 1'b0;
                    cal_done <= 1'b1;
                end
                default: ;
            endcase
        end
    end

endmodule
