`timescale 1ns / 1ps

module vicra (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       rd,
    input  logic [1:0] rate,
    input  logic       pd,
    input  logic       cal,
    // The behavioural view's stand-in for the bit lines: a bit is high while
    // the selected cell of its column is erased.
    input  logic [7:0] erased,
    output logic [7:0] dout,
    output logic       cal_done,
    output logic       cal_fail
);

    logic       act_d, stb_d;
    logic       act_r, hold_r, stb_r;
    logic       wle, wlp;
    logic       pdm;
    logic [3:0] trim;
    logic [7:0] q;
    logic       qr;

    vicra_ctrl ctrl (
        .clk, .rst_n, .rd, .rate, .pd, .cal, .q, .qr,
        .act_d, .stb_d, .act_r, .hold_r, .stb_r, .wle, .wlp, .pdm, .trim,
        .cal_done, .cal_fail, .dout
    );

    vicra_macro macro (
        .clk, .act_d, .stb_d, .act_r, .hold_r, .stb_r, .wle, .wlp, .pdm, .trim, .erased,
        .q, .qr
    );

endmodule
