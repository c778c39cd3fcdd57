// d_cosim connects a vector most significant bit first, so the deck lists
// in[15] (cal) first and out[21] (pdm) first.
module vicra_ctrl_cosim (
    input  logic [15:0] in,
    output logic [21:0] out
);

    vicra_ctrl ctrl (
        .clk     (in[0]),
        .rst_n   (in[1]),
        .rd      (in[2]),
        .q       (in[10:3]),
        .qr      (in[11]),
        .rate    (in[13:12]),
        .pd      (in[14]),
        .cal     (in[15]),
        .act_d   (out[0]),
        .stb_d   (out[1]),
        .act_r   (out[2]),
        .hold_r  (out[3]),
        .stb_r   (out[4]),
        .wle     (out[5]),
        .wlp     (out[6]),
        .trim    (out[10:7]),
        .cal_done(out[11]),
        .cal_fail(out[12]),
        .dout    (out[20:13]),
        .pdm     (out[21])
    );

endmodule
