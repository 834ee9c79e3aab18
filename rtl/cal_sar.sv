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
    output logic       strobe
);

    //--------------------------------------------------------------------------
    // Sequence lengths in clock cycles
    //--------------------------------------------------------------------------
    localparam int SYNC_STAGES      = 2;
    localparam int WAKE_CYCLES      = 8;
    localparam int SETTLE_CYCLES    = 2;
    localparam int INTEGRATE_CYCLES = 4;

    localparam logic [5:0] RESET_CODE = 6'b100000;

    typedef enum logic [2:0] {
        WAKE,
        TRIAL,
        SETTLE,
        INTEGRATE,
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
                        state   <= INTEGRATE;
                        timer   <= '0;
                        rep_rst <= 1'b0;
                        integ   <= 1'b1;
                    end

                INTEGRATE:
                    if (timer == 3'(INTEGRATE_CYCLES - 1)) begin
                        state <= HOLD;
                        timer <= '0;
                        integ <= 1'b0;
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
    // Comparator strobe
    //--------------------------------------------------------------------------
    // Launched on the falling edge so that the decision is taken half a
    // period after the window closes, and dropped one period later.
    always_ff @(negedge clk or negedge run_n) begin
        if (!run_n)
            strobe <= 1'b0;
        else
            strobe <= (state == HOLD);
    end

endmodule
