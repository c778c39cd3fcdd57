`timescale 1ns / 1ps

module logic_tb;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       rd = 1'b0;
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
    logic [7:0] erased;

    vicra_ctrl dut (.*);
    vicra_macro macro (.*);

    // clock, 1 MHz or 125 kHz
    realtime half_period = 500ns;

    always #(half_period) clk = ~clk;

    task automatic set_period(input realtime period);
        @(negedge clk);
        half_period = period / 2;
    endtask

    // array
    // Rows 4 to 15 hold their own row number in both nibbles, the lower one
    // inverted, so a wrong row decode reads back as a wrong word.
    logic [7:0] words[16];
    logic [3:0] row = 4'd0;
    bit         selected = 1'b0;
    logic [3:0] row_issued = 4'd0, row_read = 4'd0;
    bit         selected_issued = 1'b0, selected_read = 1'b0;

    initial begin
        words[0] = 8'ha5;
        words[1] = 8'h5a;
        words[2] = 8'hff;
        words[3] = 8'h00;
        for (int r = 4; r < 16; r++)
            words[r] = {4'(r), ~4'(r)};
    end

    // The word line follows rd through the controller's register and the
    // macro's latch, so a burst can change rows on every rise.
    always @(posedge clk) begin
        {selected_read, row_read}     <= {selected_issued, row_issued};
        {selected_issued, row_issued} <= {selected, row};
    end

    assign erased = selected_read ? ~words[row_read] : 8'h00;

    // checks
    string scenario;
    int    checks = 0;
    int    failures = 0;
    int    unknown_outputs = 0;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL at %t: %s: %s", $realtime, scenario, what);
        end
    endtask

    wire [20:0] outputs = {act_d, stb_d, act_r, hold_r, stb_r, wle, wlp, trim,
                           cal_done, cal_fail, dout};

    // unknown outputs on every edge after the first release
    bit released = 1'b0;

    always @(clk) begin
        #1;
        if (released && $isunknown(outputs)) begin
            unknown_outputs++;
            if (unknown_outputs <= 5)
                $display("FAIL at %t: %s: unknown output %b", $realtime, scenario, outputs);
        end
    end

    // read scoreboard
    // dout must take the selected row at the fall after the second rise after
    // rd is sampled with cal_done high, and must not change otherwise.
    int         due[$];
    int         due_row[$];
    logic [7:0] due_word[$];
    int         rise = 0;
    int         reads = 0;
    int         dout_changes = 0;
    int         act_errors = 0;
    logic [7:0] dout_held = 8'h00;
    bit         act_expected;

    always @(posedge clk) begin
        rise++;
        act_expected = rst_n === 1'b1 && rd === 1'b1 && cal_done === 1'b1;
        if (act_expected) begin
            due.push_back(rise + 2);
            due_row.push_back(selected ? int'(row) : -1);
            due_word.push_back(selected ? words[row] : 8'hff);
        end
        #1;
        if (rst_n === 1'b1) begin
            if (act_d !== act_expected || stb_d !== act_expected)
                act_errors++;
            if (dout !== dout_held)
                dout_changes++;
        end
    end

    always @(negedge clk) begin
        #1;
        if (rst_n === 1'b1) begin
            if (due.size() > 0 && due[0] == rise) begin
                reads++;
                check(dout === due_word[0],
                      $sformatf("read of row %0d gave %h, expected %h", due_row[0], dout, due_word[0]));
                dout_held = due_word[0];
                void'(due.pop_front());
                void'(due_row.pop_front());
                void'(due_word.pop_front());
            end else if (dout !== dout_held)
                dout_changes++;
        end
    end

    always @(negedge rst_n) begin
        due       = {};
        due_row   = {};
        due_word  = {};
        dout_held = 8'h00;
    end

    // resets
    task automatic release_reset();
        repeat (2) @(negedge clk);
        #200 rst_n = 1'b1;
        released = 1'b1;
    endtask

    task automatic reset_mid_run();
        @(negedge clk);
        #100 rst_n = 1'b0;
        #1;
        check(outputs === '0, "reset clears every output at once");
    endtask

    // calibration
    // Rises are counted from the release of rst_n. Code c runs at rises 3 + 9c
    // to 11 + 9c and is judged at rise 13 + 9c, where the last code also stops
    // the replica. Each rise is charged to the code judged next.
    function automatic logic [4:0] replica_expected(input int n, input int last_code);
        if (n < 3 || n >= 13 + 9 * last_code)
            return 5'b00000;
        case ((n - 3) % 9 + 1)
            1:       return 5'b10001;
            8:       return 5'b11101;
            9:       return 5'b10110;
            default: return 5'b11001;
        endcase
    endfunction

    function automatic logic [3:0] trim_expected(input int n, input int last_code);
        int code;
        code = (n < 13) ? 0 : (n - 13) / 9 + 1;
        if (code > last_code)
            code = last_code + 1;
        return (code > 15) ? 4'd15 : 4'(code);
    endfunction

    // Runs from the release with rd as the caller left it, which the
    // controller must ignore until cal_done.
    task automatic calibrate(input int last_code, input bit fail);
        int code_errors[17];
        int later_errors = 0;
        int ignored_errors = 0;
        int done_rise = -1;
        int n = 0;
        int code;
        logic [3:0] final_trim;

        final_trim = (last_code == 15) ? 4'd15 : 4'(last_code + 1);
        foreach (code_errors[c])
            code_errors[c] = 0;

        release_reset();
        while (n < 170 && done_rise < 0) begin
            @(posedge clk);
            #2;
            n++;
            if ({act_r, hold_r, stb_r, wle, wlp} !== replica_expected(n, last_code)
                || trim !== trim_expected(n, last_code)
                || cal_done !== (n >= 13 + 9 * last_code)) begin
                code = (n <= 13) ? 0 : ((n - 5) / 9 > 16) ? 16 : (n - 5) / 9;
                if (code_errors[code] == 0)
                    $display("%s: rise %0d replica %b trim %0d cal_done %b, expected %b trim %0d",
                             scenario, n, {act_r, hold_r, stb_r, wle, wlp}, trim, cal_done,
                             replica_expected(n, last_code), trim_expected(n, last_code));
                code_errors[code]++;
            end
            if (cal_done === 1'b1)
                done_rise = n;
            else if (act_d !== 1'b0 || stb_d !== 1'b0 || dout !== 8'h00)
                ignored_errors++;
        end

        for (int c = 0; c <= last_code; c++)
            check(code_errors[c] == 0, $sformatf("code %0d: replica steps, trim and cal_done", c));
        for (int c = last_code + 1; c <= 16; c++)
            later_errors += code_errors[c];
        check(later_errors == 0, "no code after the last");
        check(ignored_errors == 0, "rd ignored until cal_done");
        check(done_rise == 13 + 9 * last_code,
              $sformatf("cal_done at rise %0d, expected %0d", done_rise, 13 + 9 * last_code));
        check(done_rise > 0 && done_rise <= 160, "cal_done within 160 rises");
        check(trim === final_trim, $sformatf("trim %0d, expected %0d", trim, final_trim));
        check(cal_fail === fail, $sformatf("cal_fail %b, expected %b", cal_fail, fail));
        $display("%s: cal_done at rise %0d, trim %0d, cal_fail %b", scenario, done_rise, trim, cal_fail);

        @(posedge clk);
        #2;
        check(act_d === rd, "rd taken on the rise after cal_done");

        repeat (3) @(negedge clk);
        check({act_r, hold_r, stb_r, wle, wlp} === 5'b00000, "replica stopped after cal_done");
        check(cal_done === 1'b1 && cal_fail === fail && trim === final_trim, "result held");
    endtask

    // reads
    // One read per row in the list, a hex digit each or '-' for no row, with
    // rd high for as many rises.
    task automatic burst(input string rows);
        string digit;
        for (int i = 0; i < rows.len(); i++) begin
            digit = rows.substr(i, i);
            @(negedge clk);
            rd       = 1'b1;
            selected = digit != "-";
            row      = digit.atohex();
        end
        @(negedge clk);
        rd       = 1'b0;
        selected = 1'b0;
        repeat (3) @(negedge clk);
    endtask

    task automatic singles(input string rows);
        for (int i = 0; i < rows.len(); i++)
            burst(rows.substr(i, i));
    endtask

    task automatic read_all();
        singles("0123");
        burst("0123309c2");
        singles("-3");
    endtask

    // scenarios, each with the replica column that the bench gives it
    int  last_code;
    bit  fail;

    initial begin
        $timeformat(-9, 0, " ns", 12);
        if (!$value$plusargs("scenario=%s", scenario))
            $fatal(1, "logic_tb: no +scenario= given");
        if (scenario == "nominal") begin
            last_code = 0;
            fail      = 1'b0;
        end else if (scenario == "leaky") begin
            // 100 nA of replica leakage on the lines of logic.args first passes at code 5
            last_code = 5;
            fail      = 1'b0;
        end else if (scenario == "weak_keeper" || scenario == "open_replica") begin
            last_code = 15;
            fail      = 1'b1;
        end else
            $fatal(1, "logic_tb: unknown scenario %s", scenario);

        // power-up with every register unknown
        repeat (2) @(negedge clk);
        #100 rst_n = 1'b0;
        rd       = 1'b1;
        selected = 1'b1;
        row      = 4'd2;
        repeat (3) @(negedge clk);
        #1;
        check(outputs === '0, "outputs zero in reset with rd high");

        calibrate(last_code, fail);
        @(negedge clk);
        rd       = 1'b0;
        selected = 1'b0;

        read_all();
        set_period(8us);
        read_all();

        if (scenario == "nominal") begin
            fork
                burst("0123");
                begin
                    repeat (2) @(posedge clk);
                    reset_mid_run();
                end
            join
            rd       = 1'b1;
            selected = 1'b1;
            row      = 4'd1;
            set_period(1us);
            calibrate(last_code, fail);
            @(negedge clk);
            rd       = 1'b0;
            selected = 1'b0;
            read_all();
        end

        repeat (4) @(negedge clk);
        check(due.size() == 0, "every read answered");
        check(act_errors == 0, $sformatf("act_d and stb_d follow rd after cal_done, %0d rises wrong",
                                         act_errors));
        check(dout_changes == 0, $sformatf("dout changes only on reads, %0d edges wrong", dout_changes));

        $display("logic_tb: scenario %s checks %0d failures %0d unknown_outputs %0d",
                 scenario, checks, failures, unknown_outputs);
        $finish;
    end

    initial begin
        #5ms;
        $fatal(1, "logic_tb: scenario %s still running at 5 ms", scenario);
    end

endmodule
