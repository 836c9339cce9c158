// d_cosim wrapper of gyra_dec with one input and one output vector, as vlnggen reorders ports.
module gyra_dec_cosim (
    input  logic [9:0]  i,
    output logic [18:0] o
);

    // i = {clk, rst_n, d[7:0]}, o = {t[14:0], b[3:0]}
    gyra_dec dec (
        .clk   (i[9]),
        .rst_n (i[8]),
        .d     (i[7:0]),
        .t     (o[18:4]),
        .b     (o[3:0])
    );

endmodule
