`timescale 1ns / 1ps

module model_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       rd = 1'b0;
    logic [1:0] rate = 2'd0;
    logic [7:0] erased = 8'h00;

    logic       act_d, stb_d, act_r, hold_r, stb_r, wle, wlp;
    logic [3:0] trim;
    logic [7:0] q, dout;
    logic       pdm;
    logic       qr, cal_done, cal_fail;

    vicra_ctrl ctrl (
        .clk     (clk),
        .rst_n   (rst_n),
        .rd      (rd),
        .q       (q),
        .qr      (qr),
        .rate    (rate),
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

    vicra_macro macro (
        .clk   (clk),
        .act_d (act_d),
        .stb_d (stb_d),
        .act_r (act_r),
        .hold_r(hold_r),
        .stb_r (stb_r),
        .wle   (wle),
        .wlp   (wlp),
        .pdm   (pdm),
        .trim  (trim),
        .erased(erased),
        .q     (q),
        .qr    (qr)
    );

    string  path, kind, value, window;
    integer file, fields, word;
    real    when, q_start, t_start;

    initial begin
        if (!$value$plusargs("events=%s", path))
            $fatal(1, "model_tb: no +events= given");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "model_tb: cannot open %s", path);

        // one event a line: time in ns, kind, value
        while (!$feof(file)) begin
            fields = $fscanf(file, "%f %s %s\n", when, kind, value);
            if (fields != 3)
                $fatal(1, "model_tb: unreadable event after %.3f ns", $realtime);
            if (when < $realtime)
                $fatal(1, "model_tb: event at %.3f ns is out of order", when);
            #(when - $realtime);

            // Icarus has no case on strings
            if (kind == "clk")
                clk = (value == "1");
            else if (kind == "rst_n")
                rst_n = (value == "1");
            else if (kind == "rd")
                rd = (value == "1");
            else if (kind == "rate") begin
                if ($sscanf(value, "%d", word) != 1 || word < 0 || word > 3)
                    $fatal(1, "model_tb: unreadable rate %s", value);
                rate = word[1:0];
            end
            else if (kind == "erased") begin
                if ($sscanf(value, "%h", word) != 1)
                    $fatal(1, "model_tb: unreadable word %s", value);
                erased = word[7:0];
            end else if (kind == "start") begin
                window  = value;
                q_start = macro.supply_charge();
                t_start = $realtime;
            end else if (kind == "since")
                $display("since %s %.4f", value, macro.since_d);
            else if (kind == "end") begin
                if (value != window)
                    $fatal(1, "model_tb: window %s ends while %s is open", value, window);
                $display("current %s %.6e", value,
                         (macro.supply_charge() - q_start) / (($realtime - t_start) * 1e-9) / 8.0);
                window = "";
            end else if (kind == "dout")
                $display("dout %s %h", value, dout);
            else if (kind == "stop") begin
                $display("status trim %0d", trim);
                $display("status cal_done %0d", cal_done);
                $display("status cal_fail %0d", cal_fail);
                $finish;
            end else
                $fatal(1, "model_tb: unknown event %s", kind);
        end
        $fatal(1, "model_tb: the events end without a stop");
    end

endmodule
