`timescale 1ns / 1ps

// The controller and the model, reading a '1' at trim 0 with the clock, reset,
// qr and rd of the contract deck, given as timed events. Prints DOUT's bit 0
// at each sample event and where the model's Q falls after the read starts.
module contract_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       rd = 1'b0;
    logic       qr = 1'b0;
    logic       act_d, stb_d, act_r, hold_r, stb_r, wle, wlp;
    logic [3:0] trim;
    logic       cal_done, cal_fail;
    logic [7:0] q, dout;
    logic       pdm;
    logic       qr_model;

    vicra_ctrl ctrl (
        .clk     (clk),
        .rst_n   (rst_n),
        .rd      (rd),
        .q       (q),
        .qr      (qr),
        .rate    (2'd0),
        .pd      (1'b0),
        .cal     (1'b0),
        .act_d   (act_d),
        .stb_d   (stb_d),
        .act_r   (act_r),
        .hold_r  (hold_r),
        .stb_r   (stb_r),
        .wle     (wle),
        .wlp     (wlp),
        .trim    (trim),
        .cal_done(cal_done),
        .cal_fail(cal_fail),
        .dout    (dout),
        .pdm     (pdm)
    );

    // replica idle and trim 0, as the deck holds them
    vicra_macro macro (
        .clk   (clk),
        .act_d (act_d),
        .stb_d (stb_d),
        .act_r (1'b0),
        .hold_r(1'b0),
        .stb_r (1'b0),
        .wle   (1'b0),
        .wlp   (1'b0),
        .pdm   (pdm),
        .trim  (4'd0),
        .erased(8'h00),
        .q     (q),
        .qr    (qr_model)
    );

    realtime start = -1.0;
    realtime fall_time = -1.0;

    always @(negedge q[0])
        if (start >= 0.0 && fall_time < 0.0 && $realtime > start)
            fall_time = $realtime;

    string  path, kind, value;
    integer file, fields;
    real    when;

    initial begin
        if (!$value$plusargs("events=%s", path))
            $fatal(1, "contract_tb: no +events= given");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "contract_tb: cannot open %s", path);

        // one event a line: time in ns, kind, value
        while (!$feof(file)) begin
            fields = $fscanf(file, "%f %s %s\n", when, kind, value);
            if (fields != 3)
                $fatal(1, "contract_tb: unreadable event after %.3f ns", $realtime);
            if (when < $realtime)
                $fatal(1, "contract_tb: event at %.3f ns is out of order", when);
            #(when - $realtime);

            if (kind == "clk")
                clk = (value == "1");
            else if (kind == "rst_n")
                rst_n = (value == "1");
            else if (kind == "rd")
                rd = (value == "1");
            else if (kind == "qr")
                qr = (value == "1");
            else if (kind == "start")
                start = $realtime;
            else if (kind == "sample")
                $display("contract %s %b %b %b", value, dout[0], cal_done, cal_fail);
            else if (kind == "stop") begin
                $display("contract fall %.3f", fall_time);
                $finish;
            end else
                $fatal(1, "contract_tb: unknown event %s", kind);
        end
        $fatal(1, "contract_tb: the events end without a stop");
    end

endmodule
