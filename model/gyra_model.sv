`timescale 1ns/1ps

// Real-number model of GYRA, integrated at the fixed step of its parameter file. Each of the 19 cells
// sinks its own current from the output it is steered to and switches its own rising or falling delay
// after the CLK falling edge that opens its driver latch. A cell loads each output with a conductance and a capacitance that follow
// its state, hands the charge of its switch source node to the output it joins, and plays its recorded
// switching current on top of the ideal step. Each output integrates its cells against rload and cload
// to VDDA and the core's own cout.
module gyra_model
    import gyra_model_pkg::*;
(
    input  logic        clk,
    input  logic [14:0] t,
    input  logic [3:0]  b,
    output real         v_outp,
    output real         v_outn,
    output real         vdiff
);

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

    function automatic bit decoder_bit(int k);
        return (k < 4) ? (b[k] === 1'b1) : (t[k - 4] === 1'b1);
    endfunction

    // driver latches
    // A latch passes its decoder bit while CLK is low, so a cell moves its delay for that edge after
    // CLK falls or, with CLK already low, after its bit changes.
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
                wave_edge[k]  = wanted ? RISE : FALL;
                switch_ns[k]  = now_ns + delay[k][wave_edge[k]] * 1e9;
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
        string path;
        if (!$value$plusargs("params=%s", path))
            $fatal(1, "gyra_model: no parameter file, give +params=FILE");
        load_parameters(path);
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
