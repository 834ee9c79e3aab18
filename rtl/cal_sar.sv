//==============================================================================
// cal_sar.sv  Successive-approximation search for the tuning code
//==============================================================================

`timescale 1ns / 1ps

module cal_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic [5:0] code,
    output logic       done,
    output logic       half,
    output logic       rep_en,
    output logic       rep_rst,
    output logic       integ,
    output logic       idle,
    output logic       swap,
    output logic       strobe
);

    //--------------------------------------------------------------------------
    // Sequence lengths in clock cycles
    //--------------------------------------------------------------------------
    localparam int SYNC_STAGES      = 2;
    localparam int WAKE_CYCLES      = 8;
    localparam int SETTLE_CYCLES    = 2;
    localparam int STEP_CYCLES      = 2;
    localparam int REVERSE_CYCLES   = 2;

    localparam logic [5:0] RESET_CODE = 6'b100000;

    typedef enum logic [3:0] {
        WAKE,
        TRIAL,
        SETTLE,
        STEP,
        REST,
        REVERSE,
        HOLD,
        DECIDE,
        FINISHED
    } state_t;

    state_t                 state;
    logic [2:0]             timer;
    logic [2:0]             bit_index;
    logic [SYNC_STAGES-1:0] sync;
    logic                   run_n;

    //--------------------------------------------------------------------------
    // Reset synchronizer
    //--------------------------------------------------------------------------
    // Reset is asserted at once and released on a rising edge, so a release
    // close to a clock edge can't split the sequence. The two edges it takes
    // are counted in the wake time.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            sync <= '0;
        else
            sync <= {sync[SYNC_STAGES-2:0], 1'b1};
    end

    assign run_n = sync[SYNC_STAGES-1];

    //--------------------------------------------------------------------------
    // Search sequencer
    //--------------------------------------------------------------------------
    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) begin
            state     <= WAKE;
            timer     <= '0;
            bit_index <= 3'd5;
            code      <= RESET_CODE;
            done      <= 1'b0;
            half      <= 1'b0;
            rep_en    <= 1'b1;
            rep_rst   <= 1'b1;
            integ     <= 1'b0;
            idle      <= 1'b0;
        end else begin
            timer <= timer + 3'd1;

            case (state)
                WAKE:
                    if (timer == 3'(WAKE_CYCLES - SYNC_STAGES)) begin
                        state <= TRIAL;
                        timer <= '0;
                    end

                TRIAL: begin
                    state <= SETTLE;
                    timer <= '0;
                end

                SETTLE:
                    if (timer == 3'(SETTLE_CYCLES - 1)) begin
                        state   <= STEP;
                        timer   <= '0;
                        rep_rst <= 1'b0;
                        integ   <= 1'b1;
                    end

                STEP:
                    if (timer == 3'(STEP_CYCLES - 1)) begin
                        state <= REST;
                        timer <= '0;
                        idle  <= 1'b1;
                    end

                REST: begin
                    state <= REVERSE;
                    timer <= '0;
                    idle  <= 1'b0;
                end

                // idle rises with the window's close and stays high until the
                // reset closes, which holds the replica outputs open.
                REVERSE:
                    if (timer == 3'(REVERSE_CYCLES - 1)) begin
                        state <= HOLD;
                        timer <= '0;
                        integ <= 1'b0;
                        idle  <= 1'b1;
                    end

                HOLD: begin
                    state <= DECIDE;
                    timer <= '0;
                end

                // cmp is read here, half a period after strobe fell, while
                // the comparator's SR latch still holds the decision.
                DECIDE: begin
                    timer   <= '0;
                    rep_rst <= 1'b1;
                    idle    <= 1'b0;
                    if (cmp)
                        code[bit_index] <= 1'b0;
                    if (bit_index == 3'd0) begin
                        state  <= FINISHED;
                        done   <= 1'b1;
                        half   <= 1'b1;
                        rep_en <= 1'b0;
                    end else begin
                        state                  <= TRIAL;
                        bit_index              <= bit_index - 3'd1;
                        code[bit_index - 3'd1] <= 1'b1;
                    end
                end

                FINISHED:
                    timer <= '0;

                default: begin
                    state <= FINISHED;
                    timer <= '0;
                end
            endcase
        end
    end

    //--------------------------------------------------------------------------
    // Output exchange and comparator strobe
    //--------------------------------------------------------------------------
    // Both are launched on the falling edge. swap rises in the middle of the
    // rest period, so each orientation lasts 2.5 periods, and falls in the
    // hold period while the outputs are open. The strobe comes half a period
    // after the window closes and is dropped one period later.
    always_ff @(negedge clk or negedge run_n) begin
        if (!run_n) begin
            swap   <= 1'b0;
            strobe <= 1'b0;
        end else begin
            swap   <= (state == REST) || (state == REVERSE);
            strobe <= (state == HOLD);
        end
    end

endmodule
