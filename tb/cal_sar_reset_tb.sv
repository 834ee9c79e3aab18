//==============================================================================
// cal_sar_reset_tb.sv  Unknown outputs of cal_sar after reset
//==============================================================================

`timescale 1ns / 1ps

module cal_sar_reset_tb;

    localparam real PERIOD       = 100.0;     // ns
    localparam int  HELD_CYCLES  = 10;
    localparam int  RUN_CYCLES   = 100;
    localparam int  ABORT_CYCLES = 40;
    localparam int  SEED         = 20250;

    typedef enum int {CMP_UNKNOWN, CMP_LOW, CMP_HIGH, CMP_MIXED} drive_t;

    //--------------------------------------------------------------------------
    // Device under test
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

    always #(PERIOD / 2.0) clk = ~clk;

    //--------------------------------------------------------------------------
    // Unknown bit count
    //--------------------------------------------------------------------------
    int unknown_outputs = 0;
    int seed            = SEED;

    task automatic count_unknown(input string when);
        logic [13:0] outputs;
        int          found;

        outputs = {strobe, swap, idle, integ, rep_rst, rep_en, half, done, code};
        found   = 0;
        foreach (outputs[i])
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                found++;
        if (found > 0)
            $display("UNKNOWN %s at %.1f ns: %0d bits (code %b done %b half %b rep_en %b rep_rst %b integ %b idle %b swap %b strobe %b)",
                     when, $realtime, found, code, done, half, rep_en, rep_rst, integ, idle, swap, strobe);
        unknown_outputs += found;
    endtask

    // Samples fall a quarter period after each clock edge and cmp changes
    // then, clear of the edges.
    task automatic run(input string when, input int cycles, input drive_t drive);
        int unsigned pick;

        repeat (2 * cycles) begin
            @(clk);
            #(PERIOD / 4.0) count_unknown(when);
            pick = $unsigned($random(seed)) % 3;
            case (drive)
                CMP_UNKNOWN: cmp = 1'bx;
                CMP_LOW:     cmp = 1'b0;
                CMP_HIGH:    cmp = 1'b1;
                CMP_MIXED:   cmp = pick == 0 ? 1'bx : pick == 1 ? 1'b0 : 1'b1;
            endcase
        end
    endtask

    task automatic reset_mid_cycle(input string when);
        @(posedge clk);
        #(0.3 * PERIOD) rst_n = 1'b0;
        #1 count_unknown({when, ", reset asserted"});
    endtask

    task automatic release_mid_cycle();
        @(posedge clk);
        #(0.3 * PERIOD) rst_n = 1'b1;
    endtask

    //--------------------------------------------------------------------------
    // Power-up, searches, resets in the middle of a search
    //--------------------------------------------------------------------------
    // rst_n is driven low 1 ns after power-up rather than at time 0, because
    // an edge at time 0 can reach the flip-flops before their processes wait
    // on it.
    initial begin
        rst_n = 1'bx;
        cmp   = 1'bx;
        #1 rst_n = 1'b0;
        #1 count_unknown("power-up, reset asserted");
        run("power-up, reset held", HELD_CYCLES, CMP_MIXED);

        release_mid_cycle();
        run("search, cmp unknown", RUN_CYCLES, CMP_UNKNOWN);

        reset_mid_cycle("search, cmp low");
        release_mid_cycle();
        run("search, cmp low", ABORT_CYCLES, CMP_LOW);
        reset_mid_cycle("search, cmp low");
        run("search, reset held", HELD_CYCLES, CMP_UNKNOWN);
        release_mid_cycle();
        run("search, cmp low", RUN_CYCLES, CMP_LOW);

        reset_mid_cycle("search, cmp high");
        release_mid_cycle();
        run("search, cmp high", RUN_CYCLES, CMP_HIGH);

        reset_mid_cycle("search, cmp mixed");
        release_mid_cycle();
        run("search, cmp mixed", RUN_CYCLES, CMP_MIXED);

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
