//==============================================================================
// cirf_model.sv  Real-number model of the calibrated CIRF filter
//==============================================================================

`timescale 1ns / 1ps

module cirf_model;

    //--------------------------------------------------------------------------
    // Design constants
    //--------------------------------------------------------------------------
    localparam real PI            = 3.14159265358979;
    localparam real CLOCK_NS      = 100.0;
    localparam real HALF_POWER_DB = 3.01029995664;
    localparam real LOWEST_HZ     = 1.0e3;
    localparam int  RESET_CODE    = 32;
    localparam int  MAX_POINTS    = 16;
    localparam int  CYCLE_LIMIT   = 200;

    //--------------------------------------------------------------------------
    // Parameters of one corner, from the block simulations
    //--------------------------------------------------------------------------
    string corner;
    real   vref;                      // reference at the comparator, V
    real   vstep;                     // replica step, V
    real   window;                    // step time of one window, s
    real   comparator_offset;         // input-referred, V
    real   replica_offset;            // input-referred, V
    real   half_current;              // half-LSB source, A
    real   dac_current [0:63];        // tuning current against code, A

    // one gm cell and the three filter nodes against tuning current
    int    cell_points;
    real   cell_current [0:MAX_POINTS-1];
    real   cell_gm      [0:MAX_POINTS-1];    // S, output current per side over differential input
    real   cell_pole    [0:MAX_POINTS-1];    // Hz
    real   node_c       [0:2][0:MAX_POINTS-1];  // F per side
    real   node_g       [0:2][0:MAX_POINTS-1];  // S per side

    // replica reading at the strobe against tuning current
    int    replica_points;
    real   replica_current [0:MAX_POINTS-1];
    real   replica_reading [0:MAX_POINTS-1];

    //--------------------------------------------------------------------------
    // Parameter file
    //--------------------------------------------------------------------------
    // One record a line: a key and its values. Lines starting with # are
    // comments. Any other key, or a short record, stops the run.
    task automatic read_parameters(input string path);
        int    file, count, code, dac_seen;
        string line, key;
        real   a, b, c, d, e, f, g, h, i;

        file = $fopen(path, "r");
        if (file == 0) fatal($sformatf("can't open the parameter file %s", path));
        cell_points    = 0;
        replica_points = 0;
        dac_seen       = 0;
        corner         = "";
        vref           = 0.0;
        vstep          = 0.0;
        window         = 0.0;
        half_current   = -1.0;

        while ($fgets(line, file)) begin
            if (line.len() < 2 || line.substr(0, 0) == "#") continue;
            count = $sscanf(line, "%s", key);
            if (count != 1) continue;

            if (key == "corner")
                count = $sscanf(line, "%s %s", key, corner) - 1;
            else if (key == "vref")
                count = $sscanf(line, "%s %f", key, vref) - 1;
            else if (key == "vstep")
                count = $sscanf(line, "%s %f", key, vstep) - 1;
            else if (key == "window")
                count = $sscanf(line, "%s %f", key, window) - 1;
            else if (key == "comparator_offset")
                count = $sscanf(line, "%s %f", key, comparator_offset) - 1;
            else if (key == "replica_offset")
                count = $sscanf(line, "%s %f", key, replica_offset) - 1;
            else if (key == "half")
                count = $sscanf(line, "%s %f", key, half_current) - 1;
            else if (key == "dac") begin
                count = $sscanf(line, "%s %d %f", key, code, a) - 2;
                if (count == 1 && code >= 0 && code < 64) begin
                    dac_current[code] = a;
                    dac_seen++;
                end else
                    count = 0;
            end else if (key == "cell") begin
                count = $sscanf(line, "%s %f %f %f %f %f %f %f %f %f", key, a, b, c, d, e, f, g, h, i) - 9;
                if (count == 1 && cell_points < MAX_POINTS) begin
                    cell_current[cell_points] = a;
                    cell_gm[cell_points]      = b;
                    cell_pole[cell_points]    = c;
                    node_c[0][cell_points]    = d;
                    node_c[1][cell_points]    = e;
                    node_c[2][cell_points]    = f;
                    node_g[0][cell_points]    = g;
                    node_g[1][cell_points]    = h;
                    node_g[2][cell_points]    = i;
                    cell_points++;
                end else
                    count = 0;
            end else if (key == "replica") begin
                count = $sscanf(line, "%s %f %f", key, a, b) - 2;
                if (count == 1 && replica_points < MAX_POINTS) begin
                    replica_current[replica_points] = a;
                    replica_reading[replica_points] = b;
                    replica_points++;
                end else
                    count = 0;
            end else
                fatal($sformatf("unknown record '%s' in %s", key, path));
            if (count != 1) fatal($sformatf("short or bad record in %s: %s", path, line));
        end
        $fclose(file);

        if (corner == "" || vref <= 0.0 || vstep <= 0.0 || window <= 0.0 || half_current < 0.0)
            fatal($sformatf("%s lacks corner, vref, vstep, window or half", path));
        if (dac_seen != 64)
            fatal($sformatf("%s holds %0d DAC codes, not 64", path, dac_seen));
        if (cell_points < 2 || replica_points < 2)
            fatal($sformatf("%s needs two cell and two replica records at least", path));
        for (int k = 0; k < cell_points; k++)
            if (cell_current[k] <= 0.0 || (k > 0 && cell_current[k] <= cell_current[k-1]))
                fatal("the cell currents must be positive and rising");
        for (int k = 0; k < replica_points; k++)
            if (replica_current[k] <= 0.0 || (k > 0 && replica_current[k] <= replica_current[k-1]))
                fatal("the replica currents must be positive and rising");
    endtask

    task automatic fatal(input string message);
        $display("error: %s", message);
        $fatal(1);
    endtask

    //--------------------------------------------------------------------------
    // Interpolation in log current
    //--------------------------------------------------------------------------
    // Gm, the conductances, the pole and the reading go as powers of the
    // current, so they are interpolated in log-log and the capacitances in
    // lin-log. Outside the table the end segment is extended.
    task automatic cell_position(input real current, output int k, output real t);
        k = 0;
        while (k < cell_points - 2 && current > cell_current[k+1]) k++;
        t = ($ln(current) - $ln(cell_current[k])) / ($ln(cell_current[k+1]) - $ln(cell_current[k]));
    endtask

    task automatic replica_position(input real current, output int k, output real t);
        k = 0;
        while (k < replica_points - 2 && current > replica_current[k+1]) k++;
        t = ($ln(current) - $ln(replica_current[k])) / ($ln(replica_current[k+1]) - $ln(replica_current[k]));
    endtask

    function automatic real log_between(input real low, input real high, input real t);
        return $exp($ln(low) + t * ($ln(high) - $ln(low)));
    endfunction

    function automatic real lin_between(input real low, input real high, input real t);
        return low + t * (high - low);
    endfunction

    //--------------------------------------------------------------------------
    // Complex arithmetic
    //--------------------------------------------------------------------------
    task automatic cmul(input real ar, ai, br, bi, output real pr, pi_);
        pr  = ar * br - ai * bi;
        pi_ = ar * bi + ai * br;
    endtask

    task automatic cdiv(input real ar, ai, br, bi, output real qr, qi);
        real d;
        d  = br * br + bi * bi;
        qr = (ar * br + ai * bi) / d;
        qi = (ai * br - ar * bi) / d;
    endtask

    //--------------------------------------------------------------------------
    // Filter node equations
    //--------------------------------------------------------------------------
    // With g = 2 Gm / (1 + s/wp) for one cell and yk = s Ck + Gk for node k,
    // differential voltages and capacitances per side:
    //   y1 V1 = g (2 Vin - V1 - V2)
    //   y2 V2 = g (V1 - V3)
    //   y3 V3 = g (V2 - V3)
    // so V3/Vin = 2 g^3 / ((y1 + g)(y2 (y3 + g) + g^2) + g^2 (y3 + g)).
    task automatic gain(input real freq, input real current, output real value);
        int  k;
        real t, w, gm, pole, gr, gi;
        real y1r, y1i, y2r, y2i, y3r, y3i;
        real g2r, g2i, g3r, g3i, ar, ai, br, bi, cr, ci, dr, di, hr, hi;

        cell_position(current, k, t);
        w    = 2.0 * PI * freq;
        gm   = log_between(cell_gm[k], cell_gm[k+1], t);
        pole = log_between(cell_pole[k], cell_pole[k+1], t);
        y1r  = log_between(node_g[0][k], node_g[0][k+1], t);
        y2r  = log_between(node_g[1][k], node_g[1][k+1], t);
        y3r  = log_between(node_g[2][k], node_g[2][k+1], t);
        y1i  = w * lin_between(node_c[0][k], node_c[0][k+1], t);
        y2i  = w * lin_between(node_c[1][k], node_c[1][k+1], t);
        y3i  = w * lin_between(node_c[2][k], node_c[2][k+1], t);

        cdiv(2.0 * gm, 0.0, 1.0, freq / pole, gr, gi);
        cmul(gr, gi, gr, gi, g2r, g2i);
        cmul(g2r, g2i, gr, gi, g3r, g3i);

        // y2 (y3 + g) + g^2
        cmul(y2r, y2i, y3r + gr, y3i + gi, ar, ai);
        ar = ar + g2r;
        ai = ai + g2i;
        // (y1 + g) times that
        cmul(y1r + gr, y1i + gi, ar, ai, br, bi);
        // g^2 (y3 + g)
        cmul(g2r, g2i, y3r + gr, y3i + gi, cr, ci);
        dr = br + cr;
        di = bi + ci;

        cdiv(2.0 * g3r, 2.0 * g3i, dr, di, hr, hi);
        value = $sqrt(hr * hr + hi * hi);
    endtask

    task automatic gain_db(input real freq, input real current, output real value);
        gain(freq, current, value);
        value = 20.0 * $log10(value);
    endtask

    // -3 dB point against the gain at 1 kHz, by bisection in log frequency
    task automatic cutoff(input real current, output real fc);
        real level, low, high, middle, at_low, at_high, value;
        gain_db(LOWEST_HZ, current, level);
        level = level - HALF_POWER_DB;
        low   = 1.0e4;
        high  = 1.0e8;
        gain_db(low, current, at_low);
        gain_db(high, current, at_high);
        if (at_low < level || at_high > level)
            fc = -1.0;
        else begin
            repeat (60) begin
                middle = $sqrt(low * high);
                gain_db(middle, current, value);
                if (value > level)
                    low = middle;
                else
                    high = middle;
            end
            fc = $sqrt(low * high);
        end
    endtask

    //--------------------------------------------------------------------------
    // Replica reading against code
    //--------------------------------------------------------------------------
    // The search runs with the half-LSB source off. The reading at the strobe
    // sets the replica's gm/C at its real step.
    task automatic replica_gm_over_c(input int code, output real value);
        int  k;
        real t;
        replica_position(dac_current[code], k, t);
        value = log_between(replica_reading[k], replica_reading[k+1], t) / (vstep * window);
    endtask

    //--------------------------------------------------------------------------
    // Calibration: cal_sar against the replica and comparator
    //--------------------------------------------------------------------------
    logic       clk;
    logic       rst_n;
    logic       cmp;
    logic [5:0] code;
    logic       done;
    logic       half;
    logic       rep_en;
    logic       rep_rst;
    logic       integ;
    logic       idle;
    logic       swap;
    logic       strobe;
    real        gm_over_c;
    real        reading;

    cal_sar sar (
        .clk, .rst_n, .cmp, .code, .done, .half,
        .rep_en, .rep_rst, .integ, .idle, .swap, .strobe
    );

    cirf_replica replica (
        .rep_en, .rep_rst, .integ, .idle, .swap,
        .gm_over_c, .vstep, .offset(replica_offset), .reading
    );

    cirf_comparator comparator (
        .strobe, .vin(reading), .vref, .offset(comparator_offset), .cmp
    );

    initial clk = 1'b0;
    always #(CLOCK_NS / 2.0) clk = ~clk;

    initial gm_over_c = 0.0;
    always @(code)
        if (cell_points > 0) replica_gm_over_c(code, gm_over_c);

    //--------------------------------------------------------------------------
    // Control edges of one bit, for the transistor benches
    //--------------------------------------------------------------------------
    task automatic print_sequence();
        realtime start;
        rst_n = 1'b0;
        #(5 * CLOCK_NS + 20.0);
        @(negedge clk) rst_n = 1'b1;
        start = $realtime;
        fork
            forever @(rep_rst) $display("edge rep_rst %0.3f %0d", $realtime - start, rep_rst);
            forever @(integ)   $display("edge integ %0.3f %0d", $realtime - start, integ);
            forever @(idle)    $display("edge idle %0.3f %0d", $realtime - start, idle);
            forever @(swap)    $display("edge swap %0.3f %0d", $realtime - start, swap);
            forever @(strobe)  $display("edge strobe %0.3f %0d", $realtime - start, strobe);
            @(negedge strobe);
        join_any
        disable fork;
        $display("sequence_end = %0.3f", $realtime - start);
    endtask

    //--------------------------------------------------------------------------
    // Run
    //--------------------------------------------------------------------------
    string   params_file, sweep_file;
    int      sweep, cycles;
    real     fc, fc_low, fc_high;

    initial begin
        rst_n       = 1'b0;
        cell_points = 0;

        if ($test$plusargs("sequence")) begin
            print_sequence();
            $finish;
        end

        if (!$value$plusargs("params=%s", params_file))
            fatal("no +params=FILE");
        read_parameters(params_file);

        // cutoff against code before calibration, half-LSB source off
        if ($value$plusargs("sweep=%s", sweep_file)) begin
            sweep = $fopen(sweep_file, "w");
            if (sweep == 0) fatal($sformatf("can't write %s", sweep_file));
            $fdisplay(sweep, "# code itune_a fc_hz, model of corner %s", corner);
        end else
            sweep = 0;
        fc_low  = 1.0e30;
        fc_high = 0.0;
        for (int c = 0; c < 64; c++) begin
            cutoff(dac_current[c], fc);
            if (fc <= 0.0) fatal($sformatf("no cutoff at code %0d", c));
            if (sweep != 0) $fdisplay(sweep, "%0d %e %e", c, dac_current[c], fc);
            if (fc < fc_low)  fc_low  = fc;
            if (fc > fc_high) fc_high = fc;
        end
        if (sweep != 0) $fclose(sweep);
        cutoff(dac_current[RESET_CODE], fc);
        $display("fc_reset_mhz = %0.5f", fc / 1.0e6);
        $display("fc_lowest_mhz = %0.5f", fc_low / 1.0e6);
        $display("fc_highest_mhz = %0.5f", fc_high / 1.0e6);

        // calibration
        #(5 * CLOCK_NS + 20.0);
        @(negedge clk) rst_n = 1'b1;
        cycles   = 0;
        while (!done && cycles < CYCLE_LIMIT) begin
            @(posedge clk);
            #1 cycles++;
        end
        if (!done) fatal($sformatf("no done within %0d cycles", CYCLE_LIMIT));

        cutoff(dac_current[code] + half_current, fc);
        if (fc <= 0.0) fatal($sformatf("no cutoff at code %0d", code));
        $display("code = %0d", code);
        $display("cal_cycles = %0d", cycles);
        $display("itune_ua = %0.5f", (dac_current[code] + half_current) * 1.0e6);
        $display("fc_mhz = %0.5f", fc / 1.0e6);
        $finish;
    end

endmodule
