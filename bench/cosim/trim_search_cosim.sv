// Bench-only wrapper for d_cosim. d_cosim pin 0 is the top bit of each vector:
//   inputs  [clk rst_n cal_start comp trim_load trim_in4 .. trim_in0 hyst_in1 hyst_in0]
//   outputs [trim4 .. trim0 center cal_busy cal_done hyst1 hyst0]

module trim_search_cosim (
    input  logic [11:0] pins_in,
    output logic [9:0]  pins_out
);

    trim_search search (
        .clk      (pins_in[11]),
        .rst_n    (pins_in[10]),
        .cal_start(pins_in[9]),
        .comp     (pins_in[8]),
        .trim_load(pins_in[7]),
        .trim_in  (pins_in[6:2]),
        .hyst_in  (pins_in[1:0]),
        .trim     (pins_out[9:5]),
        .center   (pins_out[4]),
        .cal_busy (pins_out[3]),
        .cal_done (pins_out[2]),
        .hyst     (pins_out[1:0])
    );

endmodule
