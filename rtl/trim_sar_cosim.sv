// d_cosim wrapper: one input and one output vector, because vlnggen reorders ports.
// in  = {sw_ready, bod33, trim[4:0], pd, tm, tclk}
// out = {search, tcode[4:0], code[4:0]}

module trim_sar_cosim (
    input  logic [9:0] in,
    output logic [10:0] out
);

    trim_sar core (
        .tclk    (in[0]),
        .tm      (in[1]),
        .pd      (in[2]),
        .trim    (in[7:3]),
        .bod33   (in[8]),
        .sw_ready(in[9]),
        .code    (out[4:0]),
        .tcode   (out[9:5]),
        .search  (out[10])
    );

endmodule
