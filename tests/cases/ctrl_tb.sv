`timescale 1ns / 1ps

module ctrl_tb;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       rd;
    logic [7:0] q;
    logic       qr;
    logic       act_d, stb_d, act_r, hold_r, stb_r, wle, wlp;
    logic [3:0] trim;
    logic       cal_done, cal_fail;
    logic [1:0] rate = 2'd0;
    logic       pd = 1'b0;
    logic       cal = 1'b0;
    logic       pdm;
    logic [7:0] dout;

    int passed = 0;
    int failed = 0;
    int unknown_outputs = 0;

    vicra_ctrl dut (.*);

    always #500 clk = ~clk;

    // macro stub
    // Replica controls are registered on the rise, as vicra_timing does, and
    // a strobe writes qr or q at the following fall.
    int         pass_code = 0;
    bit         erased_open = 1'b0;
    logic       macro_act_r, macro_hold_r, macro_stb_r, macro_wle, macro_wlp, macro_stb_d;
    bit         line;
    logic [7:0] words[$];

    always @(posedge clk or negedge rst_n)
        if (!rst_n)
            {macro_act_r, macro_hold_r, macro_stb_r, macro_wle, macro_wlp, macro_stb_d} <= '0;
        else
            {macro_act_r, macro_hold_r, macro_stb_r, macro_wle, macro_wlp, macro_stb_d}
                <= {act_r, hold_r, stb_r, wle, wlp, stb_d};

    always @(negedge clk) begin
        if (macro_act_r) begin
            if (!macro_hold_r)
                line = macro_wle ? erased_open : macro_wlp;
            else if (trim < pass_code || !macro_wlp)
                line = 1'b0;
            if (macro_stb_r)
                qr <= line;
        end

        if (macro_stb_d)
            q <= (words.size() > 0) ? words.pop_front() : 8'h3c;
        else
            q <= 8'hc3;
    end

    // checks
    task automatic check(input bit ok, input string what);
        if (ok)
            passed++;
        else begin
            failed++;
            $display("FAIL at %0t: %s", $time, what);
        end
    endtask

    wire [20:0] outputs = {act_d, stb_d, act_r, hold_r, stb_r, wle, wlp, trim,
                           cal_done, cal_fail, dout};

    // rises counted from the release of rst_n
    int cycle = 0;

    always @(posedge clk or negedge rst_n)
        if (!rst_n)
            cycle <= 0;
        else
            cycle <= cycle + 1;

    // dout moves on the fall and every other output on the rise, so both
    // edges are checked once their registers have settled
    always @(clk) begin
        #1;
        if (rst_n === 1'b1 && $isunknown(outputs)) begin
            unknown_outputs++;
            $display("FAIL at %0t: unknown output %b", $time, outputs);
        end
    end

    // dout never moves on a rise, where the microcontroller reads it
    int         dout_rise_changes = 0;
    logic [7:0] dout_before_rise;

    always @(posedge clk) begin
        dout_before_rise = dout;
        #1;
        if (rst_n === 1'b1 && dout !== dout_before_rise) begin
            dout_rise_changes++;
            $display("FAIL at %0t: dout changed on a rise", $time);
        end
    end

    // expected replica outputs at rise n for a calibration that ends at final_code
    function automatic logic [4:0] replica_expected(input int n, input int final_code);
        int step;
        if (n < 3 || n >= 13 + 9 * final_code)
            return 5'b0;
        step = (n - 3) % 9 + 1;
        case (step)
            1:       return 5'b10001;
            8:       return 5'b11101;
            9:       return 5'b10110;
            default: return 5'b11001;
        endcase
    endfunction

    function automatic int trim_expected(input int n, input int final_code);
        if (n < 13)
            return 0;
        if (n >= 13 + 9 * final_code)
            return (final_code == 15) ? 15 : final_code + 1;
        return (n - 13) / 9 + 1;
    endfunction

    task automatic reset_release();
        @(negedge clk);
        #200 rst_n = 1'b0;
        repeat (3) @(negedge clk);
        #200 rst_n = 1'b1;
    endtask

    // runs a calibration and follows every rise until cal_done
    task automatic calibrate(input int code, input bit open, input int final_code,
                             input bit fail, input string name);
        int sequence_errors = 0;
        int done_cycle = -1;
        pass_code   = code;
        erased_open = open;
        reset_release();
        while (cycle < 170 && done_cycle < 0) begin
            @(negedge clk);
            if ({act_r, hold_r, stb_r, wle, wlp} !== replica_expected(cycle, final_code)
                || trim !== 4'(trim_expected(cycle, final_code))
                || cal_done !== (cycle >= 13 + 9 * final_code)) begin
                if (sequence_errors == 0)
                    $display("%s: rise %0d replica %b trim %0d cal_done %b, expected %b trim %0d",
                             name, cycle, {act_r, hold_r, stb_r, wle, wlp}, trim, cal_done,
                             replica_expected(cycle, final_code), trim_expected(cycle, final_code));
                sequence_errors++;
            end
            if (cal_done === 1'b1)
                done_cycle = cycle;
        end
        check(sequence_errors == 0, {name, ": replica sequence and trim"});
        check(done_cycle == 13 + 9 * final_code, $sformatf("%s: cal_done at rise %0d", name, done_cycle));
        check(done_cycle > 0 && done_cycle <= 148, {name, ": cal_done within 148 rises"});
        check(trim === 4'(trim_expected(done_cycle, final_code)), $sformatf("%s: trim %0d", name, trim));
        check(cal_fail === fail, $sformatf("%s: cal_fail %b", name, cal_fail));
        $display("%s: cal_done at rise %0d, trim %0d, cal_fail %b", name, done_cycle, trim, cal_fail);

        repeat (3) @(negedge clk);
        check({act_r, hold_r, stb_r, wle, wlp} === 5'b0, {name, ": replica stopped"});
        check(cal_done === 1'b1 && trim === 4'(trim_expected(done_cycle, final_code)),
              {name, ": result held"});
    endtask

    // one read per word, first word in the top byte, rd high for as many rises
    task automatic burst(input logic [31:0] packed_words, input int count, input string name);
        logic [7:0] data[4];
        logic [7:0] previous;
        previous = dout;
        words  = {};
        for (int i = 0; i < count; i++) begin
            data[i] = packed_words[8 * (count - 1 - i) +: 8];
            words.push_back(data[i]);
        end

        @(negedge clk);
        rd = 1'b1;
        for (int i = 0; i < count + 2; i++) begin
            @(negedge clk);
            #1;
            if (i == count - 1)
                rd = 1'b0;
            check(act_d === (i < count) && stb_d === (i < count),
                  $sformatf("%s: act_d and stb_d %b %b at rise %0d of the read", name, act_d, stb_d, i));
            if (i < 2)
                check(dout === previous, $sformatf("%s: dout unchanged at rise %0d of the read", name, i));
            else
                check(dout === data[i - 2], $sformatf("%s: dout %h, expected %h", name, dout, data[i - 2]));
        end

        repeat (4) @(negedge clk);
        check(dout === data[count - 1], {name, ": dout holds"});
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);
        rst_n = 1'b0;
        rd    = 1'b0;
        q     = 8'h00;
        qr    = 1'b0;

        // reset
        #1;
        check(!$isunknown(outputs), "outputs known at reset");
        check(outputs === '0, "outputs zero at reset");
        rd = 1'b1;
        repeat (4) @(negedge clk);
        check(!$isunknown(outputs), "outputs known with clocks in reset");
        check(outputs === '0, "outputs zero with clocks in reset");
        rd = 1'b0;
        @(negedge clk);
        #200 rst_n = 1'b1;
        repeat (2) @(negedge clk);
        check(outputs === '0, "outputs zero until the synchroniser releases");
        @(negedge clk);
        check(act_r === 1'b1 && wlp === 1'b1 && trim === 4'd0, "first step on the third rise");

        // calibration cases
        calibrate(0, 1'b0, 0, 1'b0, "pass at code 0");
        calibrate(3, 1'b0, 3, 1'b0, "pass at code 3");
        calibrate(15, 1'b0, 15, 1'b0, "pass at code 15");
        calibrate(16, 1'b0, 15, 1'b1, "keeper never holds");
        calibrate(0, 1'b1, 15, 1'b1, "erased cell open");

        // rd before cal_done
        pass_code   = 3;
        erased_open = 1'b0;
        words       = {};
        reset_release();
        rd = 1'b1;
        while (cal_done !== 1'b1 && cycle < 170) begin
            @(negedge clk);
            if (cal_done !== 1'b1)
                check(act_d === 1'b0 && stb_d === 1'b0 && dout === 8'h00,
                      $sformatf("rd ignored at rise %0d", cycle));
        end
        @(negedge clk);
        check(act_d === 1'b1, "first read on the rise after cal_done");
        rd = 1'b0;
        repeat (4) @(negedge clk);
        #1;
        check(dout === 8'h3c, "dout from the first read after cal_done");

        // reads
        burst(32'ha5, 1, "single read");
        burst(32'h5a, 1, "second single read");
        burst(32'hffa55a00, 4, "burst ending in 00");

        // reset between the rise that ends a read and the fall that would take it
        words = {8'h96};
        @(negedge clk);
        rd = 1'b1;
        @(posedge clk);
        #1 rd = 1'b0;
        repeat (2) @(posedge clk);
        #100 rst_n = 1'b0;
        @(negedge clk);
        #1;
        check(dout === 8'h00, "dout cleared at the fall after a reset that cuts a read");
        #200 rst_n = 1'b1;
        repeat (3) @(negedge clk);
        #1;
        check(dout === 8'h00, "no read taken after the reset is released");

        // reset while running
        @(negedge clk);
        #100 rst_n = 1'b0;
        #1;
        check(outputs === '0, "asynchronous reset clears every output");
        #200 rst_n = 1'b1;
        repeat (3) @(negedge clk);

        check(dout_rise_changes == 0, "dout steady on every rise");
        $display("unknown_outputs = %0d", unknown_outputs);
        check(unknown_outputs == 0, "no unknown output after reset");
        $display("%0d passed, %0d failed", passed, failed);
        $finish_and_return(failed == 0 ? 0 : 1);
    end

    initial begin
        #1ms;
        $display("FAIL: time limit");
        $display("%0d passed, %0d failed", passed, failed + 1);
        $finish_and_return(1);
    end

endmodule
