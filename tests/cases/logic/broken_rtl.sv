// trim_search with a missing semicolon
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
    assign trim = trim_in
    assign hyst = hyst_in;
    assign center = 1'b0;
    assign cal_busy = 1'b0;
    assign cal_done = 1'b0;
endmodule
