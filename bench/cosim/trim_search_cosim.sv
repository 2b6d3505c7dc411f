// Bench-only wrapper for d_cosim. d_cosim pin 0 is the top bit of each vector:
//   inputs  [clk rst_n cal_start comp trim_load trim_in4 .. trim_in0]
//   outputs [trim4 .. trim0 center cal_busy cal_done]

module trim_search_cosim (
    input  logic [9:0] pins_in,
    output logic [7:0] pins_out
);

    trim_search search (
        .clk      (pins_in[9]),
        .rst_n    (pins_in[8]),
        .cal_start(pins_in[7]),
        .comp     (pins_in[6]),
        .trim_load(pins_in[5]),
        .trim_in  (pins_in[4:0]),
        .trim     (pins_out[7:3]),
        .center   (pins_out[2]),
        .cal_busy (pins_out[1]),
        .cal_done (pins_out[0])
    );

endmodule
