`timescale 1ns/1ps

// Reset test of gyra_dec, from unknown inputs and state
module gyra_dec_reset_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'bx;
    logic [7:0]  d = 'x;
    logic [14:0] t;
    logic [3:0]  b;

    int unknowns = 0;
    int checks = 0;

    gyra_dec dut (.clk(clk), .rst_n(rst_n), .d(d), .t(t), .b(b));

    always #2.5 clk = ~clk;

    task automatic count_unknowns();
        for (int k = 0; k < 15; k++)
            if (t[k] !== 1'b0 && t[k] !== 1'b1)
                unknowns++;
        for (int k = 0; k < 4; k++)
            if (b[k] !== 1'b0 && b[k] !== 1'b1)
                unknowns++;
        checks++;
    endtask

    initial begin
        // unknown inputs for two cycles
        repeat (2) @(posedge clk);

        // reset with the clock high, then held through three cycles with D still unknown
        // The first check comes before any clock edge, so the clear must be asynchronous. Checks wait
        // 1.5 ns after an event because the kit's flop models switch 1 ns late under UNIT_DELAY.
        #0.5 rst_n = 1'b0;
        #1.5 count_unknowns();
        repeat (3) begin
            @(negedge clk) #1.5 count_unknowns();
            @(posedge clk) #1.5 count_unknowns();
        end

        // release with a known code
        rst_n = 1'b1;
        d = 8'ha5;
        repeat (2) @(posedge clk) #1.5 count_unknowns();

        $display("reset_checks = %0d", checks);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
