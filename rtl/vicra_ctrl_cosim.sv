// d_cosim connects a vector most significant bit first, so the deck lists
// in[11] (qr) first and out[20] (dout[7]) first.
module vicra_ctrl_cosim (
    input  logic [11:0] in,
    output logic [20:0] out
);

    vicra_ctrl ctrl (
        .clk     (in[0]),
        .rst_n   (in[1]),
        .rd      (in[2]),
        .q       (in[10:3]),
        .qr      (in[11]),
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
        .dout    (out[20:13])
    );

endmodule
