// Test stand-in of gyra_dec without any reset
module gyra_dec (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [7:0]  d,
    output logic [14:0] t,
    output logic [3:0]  b
);

    logic [14:0] t_next;
    logic [3:0]  b_next;

    // thermometer decode of d[7:4]
    always_comb begin
        for (int k = 0; k < 15; k++)
            t_next[k] = (d[7:4] > 4'(k));
    end

    // matched delay stage of d[3:0]
    assign b_next = d[3:0];

    // output flops
    always_ff @(posedge clk) begin
        t <= t_next;
        b <= b_next;
    end

endmodule
