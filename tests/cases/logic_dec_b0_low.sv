// Test stand-in of gyra_dec whose b[0] never leaves 0, so every odd code reads 1 LSB low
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
            t_next[k] = (d[7:4] > 4'(k)) & rst_n;
    end

    // matched delay stage of d[3:0]
    // The binary bits are gated like the thermometer bits, so both groups see one level of logic
    // ahead of their flops and keep the same setup window at D.
    assign b_next = d[3:0] & {4{rst_n}};

    // output flops
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            t <= '0;
            b <= '0;
        end else begin
            t <= t_next;
            b <= b_next & 4'b1110;
        end
    end

endmodule
