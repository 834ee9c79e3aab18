//==============================================================================
// cal_sar_tb.sv  Self-checking bench of cal_sar around the model
//==============================================================================

`timescale 1ns / 1ps

module cal_sar_tb;

    //--------------------------------------------------------------------------
    // Operating point
    //--------------------------------------------------------------------------
    localparam real PERIOD         = 100.0;     // ns
    localparam real VREF           = 0.400;
    localparam real VSTEP          = 0.200;
    localparam real REPLICA_OFFSET = 3.0e-3;
    localparam real COMPARE_OFFSET = 0.5e-3;
    localparam real STEP_TIME      = 4.0 * PERIOD * 1.0e-9;
    localparam real BASE           = 8.0;
    localparam real EXPONENT       = 0.33;

    //--------------------------------------------------------------------------
    // Sweep and limits
    //--------------------------------------------------------------------------
    // Targets run from -2 to 65 LSB in steps of 1/20 LSB.
    localparam int SWEEP_FIRST     = -40;
    localparam int SWEEP_LAST      = 1300;
    localparam int SWEEP_DIVISION  = 20;

    localparam int SEARCH_CYCLES   = 69;
    localparam int CYCLE_LIMIT     = 80;
    localparam int DONE_TIMEOUT    = 200;
    localparam int HELD_CYCLES     = 16;
    localparam int RESET_CYCLES    = 3;
    localparam int SETTLE_SAMPLES  = 6;
    localparam int BENCH_TIMEOUT   = 600000;

    localparam logic [5:0] RESET_CODE = 6'b100000;

    // One letter a half period inside the window: F step forward, R step
    // reversed, i idle before the exchange, j idle after it.
    localparam string WINDOW_PATTERN = "FFFFijRRRR";

    //--------------------------------------------------------------------------
    // Device under test and model
    //--------------------------------------------------------------------------
    logic       clk = 1'b0;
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

    real scale = 0.0;
    real gm_over_c;
    real reading;

    cal_sar sar (
        .clk     (clk),
        .rst_n   (rst_n),
        .cmp     (cmp),
        .code    (code),
        .done    (done),
        .half    (half),
        .rep_en  (rep_en),
        .rep_rst (rep_rst),
        .integ   (integ),
        .idle    (idle),
        .swap    (swap),
        .strobe  (strobe)
    );

    always @(scale, code, half)
        gm_over_c = scale * (BASE + real'(code) + (half === 1'b1 ? 0.5 : 0.0)) ** EXPONENT;

    cirf_replica replica (
        .rep_en    (rep_en),
        .rep_rst   (rep_rst),
        .integ     (integ),
        .idle      (idle),
        .swap      (swap),
        .gm_over_c (gm_over_c),
        .vstep     (VSTEP),
        .offset    (REPLICA_OFFSET),
        .reading   (reading)
    );

    cirf_comparator comparator (
        .strobe (strobe),
        .vin    (reading),
        .vref   (VREF),
        .offset (COMPARE_OFFSET),
        .cmp    (cmp)
    );

    always #(PERIOD / 2.0) clk = ~clk;

    //--------------------------------------------------------------------------
    // Failure log
    //--------------------------------------------------------------------------
    typedef enum int {
        RESET_VALUE, RESET_AT_ONCE, CYCLES, TIMEOUT, FINAL_CODE,
        EARLY_HALF, REPLICA_OFF, SWAP_IN_STEP, CODE_CHANGE, RESET_IN_WINDOW,
        SHORT_SETTLE, WINDOW_SHAPE, STROBE_OPEN, STROBE_COUNT, WINDOW_COUNT,
        DONE_EDGE, HELD_OUTPUTS, CHECK_KINDS
    } check_t;

    int    failures = 0;
    bit    reported [CHECK_KINDS];
    string run_name = "power-up";

    // Report each kind once a run, so a broken sequence is one line and not
    // one line a sample.
    function automatic void fail(check_t kind, string message);
        if (!reported[kind]) begin
            reported[kind] = 1'b1;
            failures++;
            $display("FAIL %s: %s", run_name, message);
        end
    endfunction

    function automatic bit at_reset_values();
        return code === RESET_CODE && done === 1'b0 && half === 1'b0 && rep_en === 1'b1 &&
               rep_rst === 1'b1 && integ === 1'b0 && idle === 1'b0 && swap === 1'b0 &&
               strobe === 1'b0;
    endfunction

    function automatic string pins();
        return $sformatf("code %b done %b half %b rep_en %b rep_rst %b integ %b idle %b swap %b strobe %b",
                         code, done, half, rep_en, rep_rst, integ, idle, swap, strobe);
    endfunction

    //--------------------------------------------------------------------------
    // Sequence monitor
    //--------------------------------------------------------------------------
    // Every output changes on a clock edge, so a sample 1 ns after each edge
    // sees every state the pins pass through.
    logic [5:0] last_code;
    logic       last_integ, last_strobe, last_swap, last_done, last_step;
    int         closed_samples, code_samples;
    int         windows, strobes;
    bit         window_closed;
    string      pattern;
    logic [5:0] held_code;
    logic [7:0] held_pins;

    function automatic void clear_monitor();
        last_code      = code;
        last_integ     = 1'b0;
        last_strobe    = 1'b0;
        last_swap      = 1'b0;
        last_done      = 1'b0;
        last_step      = 1'b0;
        closed_samples = 0;
        code_samples   = 0;
        windows        = 0;
        strobes        = 0;
        window_closed  = 1'b0;
        pattern        = "";
    endfunction

    function automatic void sample();
        logic step;
        step = rep_en === 1'b1 && rep_rst === 1'b0 && integ === 1'b1 && idle === 1'b0;

        // half-LSB source and replica enable
        if (done !== 1'b1 && half !== 1'b0)
            fail(EARLY_HALF, $sformatf("half is %b before done", half));
        if (done !== 1'b1 && rep_en !== 1'b1)
            fail(REPLICA_OFF, $sformatf("rep_en is %b during the search", rep_en));

        // exchange and code changes
        if (swap !== last_swap && (step || last_step))
            fail(SWAP_IN_STEP, $sformatf("swap changed while the step was applied (%s)", pins()));
        if (code !== last_code && !done) begin
            if (rep_rst !== 1'b1 || integ !== 1'b0 || last_integ !== 1'b0 || strobe !== 1'b0 ||
                last_strobe !== 1'b0)
                fail(CODE_CHANGE, $sformatf("code changed to %b outside reset (%s)", code, pins()));
            code_samples = 0;
        end
        if (integ === 1'b1 && rep_rst !== 1'b0)
            fail(RESET_IN_WINDOW, $sformatf("rep_rst is %b inside the window", rep_rst));

        // window opens
        if (integ === 1'b1 && last_integ !== 1'b1) begin
            if (closed_samples < SETTLE_SAMPLES || code_samples < SETTLE_SAMPLES)
                fail(SHORT_SETTLE, $sformatf("window %0d opened after %.1f periods of reset and %.1f of settled code",
                                             windows + 1, closed_samples / 2.0, code_samples / 2.0));
            if (windows > 0 && strobes != 1)
                fail(STROBE_COUNT, $sformatf("%0d strobes after window %0d", strobes, windows));
            windows++;
            strobes       = 0;
            window_closed = 1'b0;
            pattern       = "";
        end

        // window shape
        if (integ === 1'b1) begin
            if (step)
                pattern = {pattern, swap === 1'b1 ? "R" : "F"};
            else if (idle === 1'b1 && rep_rst === 1'b0)
                pattern = {pattern, swap === 1'b1 ? "j" : "i"};
            else
                pattern = {pattern, "?"};
        end
        if (integ !== 1'b1 && last_integ === 1'b1) begin
            window_closed = 1'b1;
            if (pattern != WINDOW_PATTERN)
                fail(WINDOW_SHAPE, $sformatf("window %0d ran %s, not %s (F and R step, i and j idle, a letter each half period)",
                                             windows, pattern, WINDOW_PATTERN));
        end

        // comparator strobe
        if (strobe === 1'b1) begin
            if (!window_closed || integ !== 1'b0 || idle !== 1'b1 || rep_rst !== 1'b0 || rep_en !== 1'b1)
                fail(STROBE_OPEN, $sformatf("strobe high with the replica outputs not open (%s)", pins()));
            if (last_strobe !== 1'b1)
                strobes++;
        end

        // done and the held state
        if (done === 1'b1 && last_done !== 1'b1) begin
            if (windows != 6)
                fail(WINDOW_COUNT, $sformatf("done after %0d windows, not 6", windows));
            if (strobes != 1)
                fail(STROBE_COUNT, $sformatf("%0d strobes after window %0d", strobes, windows));
            if (half !== 1'b1 || rep_en !== 1'b0)
                fail(DONE_EDGE, $sformatf("at done, half is %b and rep_en is %b", half, rep_en));
            held_code = code;
            held_pins = {done, half, rep_en, rep_rst, integ, idle, swap, strobe};
        end else if (last_done === 1'b1) begin
            if (code !== held_code || {done, half, rep_en, rep_rst, integ, idle, swap, strobe} !== held_pins ||
                rep_en !== 1'b0 || half !== 1'b1)
                fail(HELD_OUTPUTS, $sformatf("outputs moved after done (%s)", pins()));
        end

        // history
        closed_samples = rep_rst === 1'b1 ? closed_samples + 1 : 0;
        code_samples++;
        last_code   = code;
        last_integ  = integ;
        last_strobe = strobe;
        last_swap   = swap;
        last_done   = done;
        last_step   = step;
    endfunction

    always @(clk) begin
        #1;
        if (rst_n !== 1'b1) begin
            if (!at_reset_values())
                fail(RESET_VALUE, $sformatf("outputs not at reset with rst_n low (%s)", pins()));
            clear_monitor();
        end else begin
            sample();
        end
    end

    //--------------------------------------------------------------------------
    // One search
    //--------------------------------------------------------------------------
    // The target is the fractional code at which the replica reading meets the
    // comparator's trip point (vref less its offset). The replica's own
    // offset is left out because the chopped window must cancel it.
    task automatic search(input int index, input int abort_cycle, input real abort_delay);
        real target, expected, rounded;
        int  cycles;

        target = real'(index) / SWEEP_DIVISION;
        scale  = (VREF - COMPARE_OFFSET) / (VSTEP * STEP_TIME * (BASE + target) ** EXPONENT);
        foreach (reported[kind])
            reported[kind] = 1'b0;
        if (abort_cycle > 0)
            run_name = $sformatf("target %.2f, reset at cycle %0d + %.0f ns", target, abort_cycle, abort_delay);
        else
            run_name = $sformatf("target %.2f", target);

        // Assert reset clear of the monitor's samples, which fall 1 ns after
        // each clock edge.
        #(0.3 * PERIOD) rst_n = 1'b0;
        repeat (RESET_CYCLES) @(posedge clk);
        #(0.3 * PERIOD) rst_n = 1'b1;

        // reset in the middle of the search
        if (abort_cycle > 0) begin
            repeat (abort_cycle) @(posedge clk);
            #(abort_delay) rst_n = 1'b0;
            #1;
            if (!at_reset_values())
                fail(RESET_AT_ONCE, $sformatf("1 ns after rst_n fell, %s", pins()));
            repeat (RESET_CYCLES) @(posedge clk);
            #(0.3 * PERIOD) rst_n = 1'b1;
        end

        // search length
        cycles = 0;
        while (done !== 1'b1 && cycles < DONE_TIMEOUT) begin
            @(posedge clk);
            cycles++;
            #1;
        end
        if (done !== 1'b1) begin
            fail(TIMEOUT, $sformatf("done still %b %0d cycles after release", done, DONE_TIMEOUT));
            return;
        end
        if (cycles > CYCLE_LIMIT)
            fail(CYCLES, $sformatf("done after %0d cycles, limit %0d", cycles, CYCLE_LIMIT));
        else if (cycles != SEARCH_CYCLES)
            fail(CYCLES, $sformatf("done after %0d cycles, the sequence takes %0d", cycles, SEARCH_CYCLES));

        // held state and the rounded code
        repeat (HELD_CYCLES) @(posedge clk);
        #1;
        if (reading != 0.0)
            fail(HELD_OUTPUTS, $sformatf("replica reads %.4f V after done, not clamped", reading));

        // The target is clamped to the reach of the rounded code (0.5 to
        // 63.5), which holds the end codes to half an LSB as well.
        expected = target < 0.5 ? 0.5 : target > 63.5 ? 63.5 : target;
        rounded  = real'(code) + (half === 1'b1 ? 0.5 : 0.0);
        if ($isunknown(code) || rounded - expected > 0.5 + 1.0e-6 || expected - rounded > 0.5 + 1.0e-6)
            fail(FINAL_CODE, $sformatf("code %0d with half %b, %.2f LSB from the target", code, half, rounded - expected));
    endtask

    //--------------------------------------------------------------------------
    // Sweep, then resets in the middle of a search
    //--------------------------------------------------------------------------
    // Abort points: synchronizer, wake, forward step, idle with swap high,
    // reversed step, strobe, decision, later bits, the last strobe, done.
    initial begin
        rst_n = 1'b0;
        clear_monitor();

        for (int index = SWEEP_FIRST; index <= SWEEP_LAST; index++)
            search(index, 0, 0.0);

        search( 467,  1, 30.0);
        search(   3,  5, 80.0);
        search(1261, 12, 30.0);
        search( 255, 14, 80.0);
        search( 808, 16, 30.0);
        search(1009, 17, 80.0);
        search( 129, 18, 30.0);
        search( 641, 33, 55.0);
        search(1117, 52, 80.0);
        search(  59, 68, 80.0);
        search( 990, 69, 30.0);

        $display("failures = %0d", failures);
        $finish(0);
    end

    //--------------------------------------------------------------------------
    // Bench time-out
    //--------------------------------------------------------------------------
    int bench_cycles = 0;

    always @(posedge clk) begin
        bench_cycles++;
        if (bench_cycles > BENCH_TIMEOUT) begin
            failures++;
            $display("FAIL bench: stopped after %0d clock cycles without finishing", BENCH_TIMEOUT);
            $display("failures = %0d", failures);
            $finish(0);
        end
    end

endmodule
