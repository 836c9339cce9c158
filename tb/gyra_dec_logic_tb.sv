`timescale 1ns/1ps

// Self-checking bench of gyra_dec around the real-number model
module gyra_dec_logic_tb;

    localparam real PERIOD = 5.0;
    localparam int  RESET_CYCLES = 3;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [7:0]  d = 8'd0;
    logic [14:0] t;
    logic [3:0]  b;
    real         v_outp;
    real         v_outn;
    real         vdiff;

    gyra_dec   decoder (.clk(clk), .rst_n(rst_n), .d(d), .t(t), .b(b));
    gyra_model model (.clk(clk), .t(t), .b(b), .v_outp(v_outp), .v_outn(v_outn), .vdiff(vdiff));

    always #(PERIOD / 2) clk = ~clk;

    // expected code
    // The decoder loads D at CLK rising unless RST_N is low, and the cells move at the next CLK
    // falling edge, where an asserted RST_N has already cleared the decoder.
    int loaded = 0;
    int expected = 0;
    int checking = 0;

    always @(posedge clk)
        loaded = (rst_n === 1'b1) ? int'(d) : 0;

    always @(negedge clk) begin
        expected = (rst_n === 1'b1) ? loaded : 0;
        checking = checking + 1;
    end

    // level check just before each falling edge
    // One LSB of vdiff is 2 x 50 ohm x I_LSB, and code 127.5 sits at vdiff = 0.
    real lsb_volts;
    real error;
    int  range_select;
    int  fails = 0;
    int  checks = 0;

    always @(posedge clk) begin
        #(PERIOD / 2 - 0.05);
        if (checking >= 2) begin
            checks++;
            error = vdiff / lsb_volts - (expected - 127.5);
            if (error > 0.5 || error < -0.5) begin
                fails++;
                if (fails <= 10)
                    $display("level fail at %0t ps: code %0d, vdiff %.6f V, %.2f LSB off", $time, expected,
                             vdiff, error);
            end
        end
    end

    // stimulus changes 1 ns after CLK rising, well clear of both edges
    task automatic apply(input int code, input logic reset_n);
        @(posedge clk);
        #1.0;
        d = 8'(code);
        rst_n = reset_n;
    endtask

    int seed;
    int random_codes;

    initial begin
        if (!$value$plusargs("rng=%d", range_select) || !$value$plusargs("seed=%d", seed) ||
            !$value$plusargs("random=%d", random_codes))
            $fatal(1, "gyra_dec_logic_tb: give +rng=0|1, +seed=N and +random=N");
        lsb_volts = 2.0 * 50.0 * (range_select ? 4e-3 : 1e-3) / 255.0;

        // reset, then every code
        repeat (3) apply(0, 1'b0);
        for (int code = 0; code < 256; code++)
            apply(code, 1'b1);

        // seeded random codes with a reset in the middle
        // D keeps changing while RST_N is low, and the output must stay at code 0.
        for (int index = 0; index < random_codes; index++)
            apply($unsigned($random(seed)) % 256,
                  !(index >= random_codes / 2 && index < random_codes / 2 + RESET_CYCLES));

        repeat (3) apply(0, 1'b1);
        $display("logic_checks = %0d", checks);
        $display("logic_fails = %0d", fails);
        $finish;
    end

endmodule
