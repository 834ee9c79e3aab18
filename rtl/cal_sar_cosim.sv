//==============================================================================
// cal_sar_cosim.sv  cal_sar with packed ports for d_cosim
//==============================================================================

`timescale 1ns / 1ps

module cal_sar_cosim (
    input  logic [2:0]  in_vec,
    output logic [13:0] out_vec
);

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
        .clk     (in_vec[0]),
        .rst_n   (in_vec[1]),
        .cmp     (in_vec[2]),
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

    assign out_vec = {strobe, swap, idle, integ, rep_rst, rep_en, half, done, code};

endmodule
