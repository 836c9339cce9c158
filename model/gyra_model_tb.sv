`timescale 1ns/1ps

// Code list through the decoder into the model, with the outputs written at a fixed row interval.
module gyra_model_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic [7:0]  d = 8'd0;
    logic [14:0] t;
    logic [3:0]  b;
    real         v_outp;
    real         v_outn;
    real         vdiff;

    gyra_dec   decoder (.clk(clk), .rst_n(rst_n), .d(d), .t(t), .b(b));
    gyra_model model (.clk(clk), .t(t), .b(b), .v_outp(v_outp), .v_outn(v_outn), .vdiff(vdiff));

    int    codes [$];
    int    period_ps;
    int    row_ps;
    string codes_path;
    string table_path;
    int    rows_file;
    real   end_ns;
    bit    vdiff_only;

    function automatic void read_codes();
        int handle;
        int code;
        int status;
        handle = $fopen(codes_path, "r");
        if (handle == 0)
            $fatal(1, "gyra_model_tb: cannot open code list %s", codes_path);
        forever begin
            status = $fscanf(handle, "%d", code);
            if (status != 1)
                break;
            if (code < 0 || code > 255)
                $fatal(1, "gyra_model_tb: code %0d in %s is outside 0 to 255", code, codes_path);
            codes.push_back(code);
        end
        if (!$feof(handle))
            $fatal(1, "gyra_model_tb: %s holds a word that is not a code", codes_path);
        $fclose(handle);
        if (codes.size() == 0)
            $fatal(1, "gyra_model_tb: %s holds no codes", codes_path);
    endfunction

    // setup
    // Rows fall half an interval off the clock edges, so a linear crossing of the clk column between
    // two rows lands exactly on the edge.
    initial begin
        if (!$value$plusargs("codes=%s", codes_path) || !$value$plusargs("out=%s", table_path))
            $fatal(1, "gyra_model_tb: give +codes=FILE and +out=FILE");
        if (!$value$plusargs("period_ps=%d", period_ps))
            period_ps = 5000;
        if (!$value$plusargs("row_ps=%d", row_ps))
            row_ps = 50;
        if (row_ps < 2 || row_ps % 2 != 0 || period_ps % (2 * row_ps) != 0)
            $fatal(1, "gyra_model_tb: row_ps %0d must be even and divide half of period_ps %0d", row_ps, period_ps);
        vdiff_only = $test$plusargs("vdiff_only");
        read_codes();
        rows_file = $fopen(table_path, "w");
        if (rows_file == 0)
            $fatal(1, "gyra_model_tb: cannot write %s", table_path);
        if (vdiff_only)
            $fwrite(rows_file, "time vdiff clk\n");
        else
            $fwrite(rows_file, "time vdiff clk v_outp v_outn\n");
        end_ns = (codes.size() + 1.5) * period_ps * 1e-3;

        fork
            drive_reset();
            drive_codes();
            drive_clock();
            write_rows();
        join
    end

    // reset, then one code per cycle, each registered at CLK rising and converted at the next fall
    task automatic drive_reset();
        #0.001 rst_n = 1'b0;
        #(period_ps * 0.25e-3 - 0.001) rst_n = 1'b1;
    endtask

    task automatic drive_codes();
        foreach (codes[index]) begin
            d = 8'(codes[index]);
            #(period_ps * 1e-3);
        end
    endtask

    task automatic drive_clock();
        forever begin
            #(period_ps * 0.5e-3) clk = 1'b1;
            #(period_ps * 0.5e-3) clk = 1'b0;
        end
    endtask

    // $realtime reads as zero inside a product under Verilator 5.046, so it is copied to a variable first.
    task automatic write_rows();
        real now_ns;
        #(row_ps * 0.5e-3);
        while ($realtime < end_ns) begin
            #0;
            now_ns = $realtime;
            if (vdiff_only)
                $fwrite(rows_file, "%.10e %.12e %0d\n", now_ns * 1e-9, vdiff, clk);
            else
                $fwrite(rows_file, "%.10e %.12e %0d %.12e %.12e\n", now_ns * 1e-9, vdiff, clk, v_outp, v_outn);
            #(row_ps * 1e-3);
        end
        $fclose(rows_file);
        $finish;
    endtask

endmodule
