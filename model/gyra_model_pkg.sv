// Parameters of the real-number model of GYRA and the reader of its parameter file.
package gyra_model_pkg;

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

    // cell parameters, the delays indexed by edge
    real current [CELLS];
    real delay   [CELLS][2];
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

    // file reading
    // The words of a line are kept at package level, since Icarus fails on a string queue inside an
    // automatic function.
    string source_name;
    int    line_number;
    int    parse_position;
    string words [$];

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

    function automatic void load_parameters(string path);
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

        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "gyra_model: cannot open parameter file %s", path);
        source_name = path;
        line_number = 0;
        header_seen = 0;
        wave_samples.delete();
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
                if (key != "gyra_model_parameters" || words.size() != 2 || words[1] != "2")
                    stop("the first line must be 'gyra_model_parameters 2'");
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
                if (words.size() != 11)
                    stop($sformatf("a cell line has 11 fields, found %0d", words.size()));
                k = to_int(words[1], "cell number", 0, CELLS - 1);
                if (cell_seen[k])
                    stop($sformatf("cell %0d is given twice", k));
                cell_seen[k] = 1;
                if (to_int(words[2], "weight", 1, 16) != nominal_weight(k))
                    stop($sformatf("cell %0d has weight %s, expected %0d", k, words[2], nominal_weight(k)));
                current[k]     = to_real(words[3], "I");
                delay[k][RISE] = to_real(words[4], "DELAY_RISE");
                delay[k][FALL] = to_real(words[5], "DELAY_FALL");
                g_on[k]        = to_real(words[6], "G_ON");
                c_on[k]        = to_real(words[7], "C_ON");
                g_off[k]       = to_real(words[8], "G_OFF");
                c_off[k]       = to_real(words[9], "C_OFF");
                c_sw[k]        = to_real(words[10], "C_SW");
                if (g_on[k] < 0 || c_on[k] < 0 || g_off[k] < 0 || c_off[k] < 0)
                    stop($sformatf("cell %0d has a negative conductance or capacitance", k));
                if (delay[k][RISE] < 0 || delay[k][FALL] < 0)
                    stop($sformatf("cell %0d has a negative delay", k));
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
            stop("no 'gyra_model_parameters 2' header");
        for (scalar = 0; scalar < 6; scalar++)
            if (!scalar_seen[scalar])
                stop($sformatf("'%s' is missing", scalar_name(scalar)));
        for (k = 0; k < CELLS; k++)
            if (!cell_seen[k])
                stop($sformatf("cell %0d is missing", k));
        if (rload <= 0 || cload < 0 || cout < 0 || vdda <= 0)
            stop("rload and vdda must be positive, cload and cout not negative");

        // The step runs as a delay at the 1 ps precision of the model, so it must be whole picoseconds.
        if (step < 1e-12 || step > 1e-10 || step * 1e12 - $rtoi(step * 1e12 + 0.5) > 1e-6 ||
            step * 1e12 - $rtoi(step * 1e12 + 0.5) < -1e-6)
            stop($sformatf("step %g s is not a whole number of picoseconds from 1 ps to 100 ps", step));
    endfunction

endpackage
