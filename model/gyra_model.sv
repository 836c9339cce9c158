`timescale 1ns/1ps

// Real-number model of GYRA, integrated at the fixed step of its parameter file. Each of the 19 cells
// sinks its own current from the output it is steered to and switches a delay after the CLK falling edge
// that opens its driver latch. A cell loads each output with a conductance and a capacitance that follow
// its state, hands the charge of its switch source node to the output it joins, and plays its recorded
// switching current on top of the ideal step. Each output integrates its cells against rload and cload
// to VDDA and the core's own cout.
module gyra_model (
    input  logic        clk,
    input  logic [14:0] t,
    input  logic [3:0]  b,
    output real         v_outp,
    output real         v_outn,
    output real         vdiff
);

    localparam int CELLS = 19;
    localparam int RISE = 0;
    localparam int FALL = 1;
    localparam int SIDE_P = 0;
    localparam int SIDE_N = 1;

    // run parameters
    int  range_select;
    real vdda;
    real rload;
    real cload;
    real cout;
    real step;

    // cell parameters
    real current [CELLS];
    real delay   [CELLS];
    real g_on    [CELLS];
    real c_on    [CELLS];
    real g_off   [CELLS];
    real c_off   [CELLS];
    real c_sw    [CELLS];

    // recorded switching currents, indexed by cell, edge and side
    real wave_samples [$];
    int  wave_first [CELLS][2][2];
    int  wave_count [CELLS][2][2];
    real wave_dt    [CELLS][2][2];

    // cell state
    bit  loaded;
    bit  steered_p  [CELLS];
    bit  latched_p  [CELLS];
    bit  pending    [CELLS];
    real switch_ns  [CELLS];
    int  wave_edge  [CELLS];
    real wave_start [CELLS];
    real wave_stop_ns [CELLS];
    bit  wave_playing [CELLS];
    int  switches_pending;
    int  waves_playing;

    // sums over the cells, per output
    real held_source [2];
    real conductance [2];
    real capacitance [2];
    real decay       [2];
    real voltage     [2];

    function automatic int nominal_weight(int k);
        return (k < 4) ? (1 << k) : 16;
    endfunction

    function automatic string scalar_name(int index);
        if (index == 0)
            return "rng";
        if (index == 1)
            return "vdda";
        if (index == 2)
            return "rload";
        if (index == 3)
            return "cload";
        if (index == 4)
            return "cout";
        return "step";
    endfunction

    function automatic int scalar_index(string name);
        for (int index = 0; index < 6; index++)
            if (scalar_name(index) == name)
                return index;
        return -1;
    endfunction

    function automatic bit decoder_bit(int k);
        return (k < 4) ? (b[k] === 1'b1) : (t[k - 4] === 1'b1);
    endfunction

    // parameter file reading

    string source_name;
    int    line_number;

    function automatic void stop(string message);
        $fatal(1, "gyra_model: %s line %0d: %s", source_name, line_number, message);
    endfunction

    function automatic bit is_blank(byte character);
        // space, tab, line feed and carriage return, by code since Icarus reads "\r" as a plain r
        return character == 8'd32 || character == 8'd9 || character == 8'd10 || character == 8'd13;
    endfunction

    function automatic bit is_digit(byte character);
        return character >= "0" && character <= "9";
    endfunction

    // next blank-separated word of line from parse_position onwards, or "" at its end
    // The words of a line are kept at module level, since Icarus fails on a string queue inside an
    // automatic function.
    int    parse_position;
    string words [$];

    function automatic string next_word(string line);
        int first;
        while (parse_position < line.len() && is_blank(line[parse_position]))
            parse_position++;
        first = parse_position;
        while (parse_position < line.len() && !is_blank(line[parse_position]))
            parse_position++;
        if (parse_position == first)
            return "";
        return line.substr(first, parse_position - 1);
    endfunction

    // Plain decimal or exponent notation only, so that "1e-3x", "nan" and "inf" are refused.
    function automatic bit is_number(string word);
        int  position = 0;
        int  digits = 0;
        if (position < word.len() && (word[position] == "+" || word[position] == "-"))
            position++;
        while (position < word.len() && is_digit(word[position])) begin
            position++;
            digits++;
        end
        if (position < word.len() && word[position] == ".") begin
            position++;
            while (position < word.len() && is_digit(word[position])) begin
                position++;
                digits++;
            end
        end
        if (digits == 0)
            return 0;
        if (position < word.len() && (word[position] == "e" || word[position] == "E")) begin
            position++;
            if (position < word.len() && (word[position] == "+" || word[position] == "-"))
                position++;
            digits = 0;
            while (position < word.len() && is_digit(word[position])) begin
                position++;
                digits++;
            end
            if (digits == 0)
                return 0;
        end
        return position == word.len();
    endfunction

    function automatic real to_real(string word, string name);
        real value;
        if (!is_number(word))
            stop($sformatf("%s '%s' is not a number", name, word));
        void'($sscanf(word, "%f", value));
        return value;
    endfunction

    function automatic int to_int(string word, string name, int low, int high);
        real value = to_real(word, name);
        if (value != $rtoi(value) || value < low || value > high)
            stop($sformatf("%s '%s' is not an integer from %0d to %0d", name, word, low, high));
        return $rtoi(value);
    endfunction

    function automatic void load_parameters();
        string path;
        string line;
        string word;
        string key;
        int    handle;
        int    k;
        int    edge_index;
        int    side;
        bit    header_seen;
        bit    scalar_seen [6];
        int    scalar;
        bit    cell_seen [CELLS];

        if (!$value$plusargs("params=%s", path))
            $fatal(1, "gyra_model: no parameter file, give +params=FILE");
        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "gyra_model: cannot open parameter file %s", path);
        source_name = path;
        line_number = 0;
        header_seen = 0;
        for (k = 0; k < CELLS; k++)
            for (edge_index = 0; edge_index < 2; edge_index++)
                for (side = 0; side < 2; side++)
                    wave_count[k][edge_index][side] = 0;

        while ($fgets(line, handle)) begin
            line_number++;
            words.delete();
            parse_position = 0;
            forever begin
                word = next_word(line);
                if (word == "")
                    break;
                words.push_back(word);
            end
            if (words.size() == 0)
                continue;
            key = words[0];
            if (key[0] == "#")
                continue;

            // header
            if (!header_seen) begin
                if (key != "gyra_model_parameters" || words.size() != 2 || words[1] != "1")
                    stop("the first line must be 'gyra_model_parameters 1'");
                header_seen = 1;
                continue;
            end

            scalar = scalar_index(key);
            if (scalar >= 0) begin
                if (words.size() != 2)
                    stop($sformatf("'%s' takes one value, found %0d", key, words.size() - 1));
                if (scalar_seen[scalar])
                    stop($sformatf("'%s' is given twice", key));
                scalar_seen[scalar] = 1;
                if (key == "rng")
                    range_select = to_int(words[1], key, 0, 1);
                else if (key == "vdda")
                    vdda = to_real(words[1], key);
                else if (key == "rload")
                    rload = to_real(words[1], key);
                else if (key == "cload")
                    cload = to_real(words[1], key);
                else if (key == "cout")
                    cout = to_real(words[1], key);
                else
                    step = to_real(words[1], key);
            end

            else if (key == "cell") begin
                if (words.size() != 10)
                    stop($sformatf("a cell line has 10 fields, found %0d", words.size()));
                k = to_int(words[1], "cell number", 0, CELLS - 1);
                if (cell_seen[k])
                    stop($sformatf("cell %0d is given twice", k));
                cell_seen[k] = 1;
                if (to_int(words[2], "weight", 1, 16) != nominal_weight(k))
                    stop($sformatf("cell %0d has weight %s, expected %0d", k, words[2], nominal_weight(k)));
                current[k] = to_real(words[3], "I");
                delay[k]   = to_real(words[4], "DELAY");
                g_on[k]    = to_real(words[5], "G_ON");
                c_on[k]    = to_real(words[6], "C_ON");
                g_off[k]   = to_real(words[7], "G_OFF");
                c_off[k]   = to_real(words[8], "C_OFF");
                c_sw[k]    = to_real(words[9], "C_SW");
                if (g_on[k] < 0 || c_on[k] < 0 || g_off[k] < 0 || c_off[k] < 0)
                    stop($sformatf("cell %0d has a negative conductance or capacitance", k));
            end

            else if (key == "wave") begin
                if (words.size() < 6)
                    stop($sformatf("a wave line needs at least one sample, found %0d fields", words.size()));
                k = to_int(words[1], "cell number", 0, CELLS - 1);
                if (words[2] == "rise")
                    edge_index = RISE;
                else if (words[2] == "fall")
                    edge_index = FALL;
                else
                    stop($sformatf("wave edge '%s' is neither rise nor fall", words[2]));
                if (words[3] == "p")
                    side = SIDE_P;
                else if (words[3] == "n")
                    side = SIDE_N;
                else
                    stop($sformatf("wave side '%s' is neither p nor n", words[3]));
                if (wave_count[k][edge_index][side] != 0)
                    stop($sformatf("wave %0d %s %s is given twice", k, words[2], words[3]));
                wave_dt[k][edge_index][side] = to_real(words[4], "DT");
                if (wave_dt[k][edge_index][side] <= 0)
                    stop("DT must be positive");
                wave_first[k][edge_index][side] = wave_samples.size();
                wave_count[k][edge_index][side] = words.size() - 5;
                for (int index = 5; index < words.size(); index++)
                    wave_samples.push_back(to_real(words[index], "wave sample"));
            end

            else
                stop($sformatf("unknown line '%s'", key));
        end
        $fclose(handle);

        // completeness and range
        line_number = 0;
        if (!header_seen)
            stop("no 'gyra_model_parameters 1' header");
        for (scalar = 0; scalar < 6; scalar++)
            if (!scalar_seen[scalar])
                stop($sformatf("'%s' is missing", scalar_name(scalar)));
        for (k = 0; k < CELLS; k++)
            if (!cell_seen[k])
                stop($sformatf("cell %0d is missing", k));
        if (rload <= 0 || cload < 0 || cout < 0 || vdda <= 0)
            stop("rload and vdda must be positive, cload and cout not negative");

        // The step runs as a delay at the 1 ps precision of this module, so it must be whole picoseconds.
        if (step < 1e-12 || step > 1e-10 || step * 1e12 - $rtoi(step * 1e12 + 0.5) > 1e-6 ||
            step * 1e12 - $rtoi(step * 1e12 + 0.5) < -1e-6)
            stop($sformatf("step %g s is not a whole number of picoseconds from 1 ps to 100 ps", step));
    endfunction

    // driver latches
    // A latch passes its decoder bit while CLK is low, so a cell moves DELAY after CLK falls or, with
    // CLK already low, after its bit changes.
    function automatic void pass_latches();
        bit  wanted;
        real now_ns = $realtime;
        if (!loaded)
            return;
        for (int k = 0; k < CELLS; k++) begin
            wanted = decoder_bit(k);
            if (wanted != latched_p[k]) begin
                latched_p[k]  = wanted;
                if (!pending[k])
                    switches_pending++;
                pending[k]    = 1;
                switch_ns[k]  = now_ns + delay[k] * 1e9;
                wave_edge[k]  = wanted ? RISE : FALL;
                wave_start[k] = now_ns;
                wave_stop_ns[k] = wave_end(k);
                if (!wave_playing[k] && wave_count[k][wave_edge[k]][SIDE_P] + wave_count[k][wave_edge[k]][SIDE_N] > 0) begin
                    wave_playing[k] = 1;
                    waves_playing++;
                end
            end
        end
    endfunction

    always @(negedge clk)
        pass_latches();

    always @(t or b)
        if (clk === 1'b0)
            pass_latches();

    // recorded switching current of cell k on one side at time_ns
    function automatic real wave_current(int k, int side, real time_ns);
        int  count = wave_count[k][wave_edge[k]][side];
        int  first = wave_first[k][wave_edge[k]][side];
        real position;
        int  index;
        if (count == 0)
            return 0.0;
        position = (time_ns - wave_start[k]) * 1e-9 / wave_dt[k][wave_edge[k]][side];
        if (position < 0)
            return 0.0;
        index = $rtoi(position);
        if (index >= count - 1)
            return 0.0;
        return wave_samples[first + index] * (index + 1 - position) +
               wave_samples[first + index + 1] * (position - index);
    endfunction

    // time at which both sides of the playing record of cell k have passed their last sample
    function automatic real wave_end(int k);
        real last = 0.0;
        real length;
        for (int side = 0; side < 2; side++) begin
            length = (wave_count[k][wave_edge[k]][side] - 1) * wave_dt[k][wave_edge[k]][side] * 1e9;
            if (length > last)
                last = length;
        end
        return wave_start[k] + last;
    endfunction

    // sums over the cells as they are steered now
    function automatic void sum_cells();
        for (int side = 0; side < 2; side++) begin
            held_source[side] = 0.0;
            conductance[side] = 1.0 / rload;
            capacitance[side] = cload + cout;
        end
        for (int k = 0; k < CELLS; k++) begin
            held_source[steered_p[k] ? SIDE_P : SIDE_N] += current[k];
            conductance[SIDE_P] += steered_p[k] ? g_on[k] : g_off[k];
            conductance[SIDE_N] += steered_p[k] ? g_off[k] : g_on[k];
            capacitance[SIDE_P] += steered_p[k] ? c_on[k] : c_off[k];
            capacitance[SIDE_N] += steered_p[k] ? c_off[k] : c_on[k];
        end
        for (int side = 0; side < 2; side++)
            decay[side] = $exp(-step * conductance[side] / capacitance[side]);
    endfunction

    // one integration step ending at now_ns
    function automatic void advance(real now_ns);
        real step_ns = step * 1e9;
        real source [2];
        real charge [2];
        real shift [2];
        real early;
        int  joined;
        int  left;
        bit  switched = 0;
        real settled;

        for (int side = 0; side < 2; side++) begin
            charge[side] = 0.0;
            shift[side]  = 0.0;
        end

        // switches within this step
        // A cell that switches part way through the step leaves its current on the old side for the
        // early part, and the output it joins takes in the charge C_SW (V_old - V_new) that its switch
        // source node gives up.
        if (switches_pending > 0) begin
            for (int k = 0; k < CELLS; k++) begin
                if (pending[k] && switch_ns[k] <= now_ns) begin
                    pending[k]   = 0;
                    switches_pending--;
                    steered_p[k] = latched_p[k];
                    switched     = 1;
                    joined = steered_p[k] ? SIDE_P : SIDE_N;
                    left   = steered_p[k] ? SIDE_N : SIDE_P;
                    early  = 1.0 - (now_ns - switch_ns[k]) / step_ns;
                    if (early < 0.0)
                        early = 0.0;
                    shift[left]   += current[k] * early;
                    shift[joined] -= current[k] * early;
                    charge[joined] += c_sw[k] * (voltage[left] - voltage[joined]);
                end
            end
        end
        if (switched)
            sum_cells();

        // cell currents and switching transients
        for (int side = 0; side < 2; side++)
            source[side] = held_source[side] + shift[side];
        if (waves_playing > 0) begin
            for (int k = 0; k < CELLS; k++) begin
                if (wave_playing[k]) begin
                    for (int side = 0; side < 2; side++)
                        source[side] += wave_current(k, side, now_ns - step_ns / 2);
                    if (now_ns - step_ns / 2 >= wave_stop_ns[k]) begin
                        wave_playing[k] = 0;
                        waves_playing--;
                    end
                end
            end
        end

        // outputs
        // The update is exact for a current held over the step, so a tiny rload or a large cload
        // stays stable at any step.
        for (int side = 0; side < 2; side++) begin
            settled = vdda - source[side] / conductance[side];
            voltage[side] = settled + (voltage[side] + charge[side] / capacitance[side] - settled) * decay[side];
        end
        v_outp = voltage[SIDE_P];
        v_outn = voltage[SIDE_N];
        vdiff  = v_outn - v_outp;
    endfunction

    // start from the settled state of every cell steered to IOUTN
    function automatic void settle_at_start();
        for (int k = 0; k < CELLS; k++) begin
            steered_p[k]    = 0;
            latched_p[k]    = 0;
            pending[k]      = 0;
            wave_playing[k] = 0;
            wave_edge[k]    = RISE;
        end
        switches_pending = 0;
        waves_playing = 0;
        sum_cells();
        for (int side = 0; side < 2; side++)
            voltage[side] = vdda - held_source[side] / conductance[side];
        v_outp = voltage[SIDE_P];
        v_outn = voltage[SIDE_N];
        vdiff  = v_outn - v_outp;
    endfunction

    initial begin
        real now_ns;
        load_parameters();
        settle_at_start();
        loaded = 1;
        if (clk === 1'b0)
            pass_latches();
        forever begin
            #(step * 1e9);
            now_ns = $realtime;
            advance(now_ns);
        end
    end

endmodule
