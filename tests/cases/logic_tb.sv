`timescale 1ns / 1ps

module logic_tb;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       rd = 1'b0;
    logic [1:0] rate;
    logic       pd;
    logic       cal;
    logic [7:0] erased;
    logic [7:0] dout;
    logic       cal_done, cal_fail;

    vicra dut (.*);

    // controls between the controller and the macro, inside the top
    wire        act_d = dut.act_d;
    wire        stb_d = dut.stb_d;
    wire        act_r = dut.act_r;
    wire        hold_r = dut.hold_r;
    wire        stb_r = dut.stb_r;
    wire        wle = dut.wle;
    wire        wlp = dut.wlp;
    wire        pdm = dut.pdm;
    wire  [3:0] trim = dut.trim;

    // clock
    // A stopped clock stays low, as a clock gate leaves it.
    realtime half_period = 500ns;
    bit      clock_on = 1'b1;

    always begin
        #(half_period);
        if (clock_on || clk)
            clk = ~clk;
    end

    // RATE and the clock period change together, between reads
    task automatic set_rate(input logic [1:0] value);
        @(negedge clk);
        rate = value;
        case (value)
            2'd1:    half_period = 125ns;
            2'd2:    half_period = 4us;
            default: half_period = 500ns;
        endcase
    endtask

    function automatic int window_of(input logic [1:0] value);
        return (value == 2'd1) ? 32 : (value == 2'd2) ? 1 : 8;
    endfunction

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

    wire [21:0] outputs = {act_d, stb_d, act_r, hold_r, stb_r, wle, wlp, pdm, trim,
                           cal_done, cal_fail, dout};
    wire [6:0]  controls = {act_d, stb_d, act_r, hold_r, stb_r, wle, wlp};
    wire [6:0]  macro_controls = {dut.macro.act_d_l, dut.macro.stb_d_l, dut.macro.act_r_l,
                                  dut.macro.hold_r_l, dut.macro.stb_r_l, dut.macro.wle_l,
                                  dut.macro.wlp_l};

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

    // read and mode scoreboard
    // A read is taken at a rise where rd and cal_done are high, PD is low and
    // no sampled CAL rise waits for its calibration. dout must take the
    // selected row at the fall after the second rise after that, and must not
    // change otherwise. PDM rises at the first rise with PD high and no read in
    // flight, and then every control of the macro is low, as are the macro's
    // own latched controls and its keeper current a rise later. The rise at
    // which PDM falls starts the wake-up wait, and no calibration may put out
    // its first replica step before twelve hold windows of rises have passed.
    int         due[$];
    int         due_row[$];
    logic [7:0] due_word[$];
    int         rise = 0;
    int         since_release = 0;
    int         settle_end = 0;
    int         reads = 0;
    int         dout_changes = 0;
    int         act_errors = 0;
    int         pdm_errors = 0;
    int         idle_errors = 0;
    logic [7:0] dout_held = 8'h00;
    bit         act_expected;
    bit         pdm_expected;
    bit         cal_asked = 1'b0;
    logic       cal_sampled = 1'b0;
    logic       pdm_before;

    always @(posedge clk) begin
        rise++;
        since_release = (rst_n === 1'b1) ? since_release + 1 : 0;
        if (since_release > 2 && cal === 1'b1 && cal_sampled !== 1'b1)
            cal_asked = 1'b1;
        cal_sampled = (since_release > 2) ? cal : 1'b0;
        act_expected = rst_n === 1'b1 && rd === 1'b1 && cal_done === 1'b1 && pd === 1'b0 && !cal_asked;
        pdm_expected = since_release > 2 && pd === 1'b1 && (pdm === 1'b1 || act_d !== 1'b1);
        pdm_before = pdm;
        if (act_expected) begin
            due.push_back(rise + 2);
            due_row.push_back(selected ? int'(row) : -1);
            due_word.push_back(selected ? words[row] : 8'hff);
        end
        #1;
        if (cal_done === 1'b0)
            cal_asked = 1'b0;
        if (rst_n === 1'b1) begin
            if (act_d !== act_expected || stb_d !== act_expected)
                act_errors++;
            if (dout !== dout_held)
                dout_changes++;
            if (pdm_before === 1'b1 && pdm === 1'b0)
                settle_end = rise + 12 * window_of(rate);
            if (pdm !== pdm_expected) begin
                pdm_errors++;
                if (pdm_errors <= 5)
                    $display("%s: at %t pdm %b, expected %b", scenario, $realtime, pdm, pdm_expected);
            end
            if ((pdm === 1'b1 && (controls !== '0 || dut.macro.i_ref() != 0.0))
                || (pdm_before === 1'b1 && macro_controls !== '0)) begin
                idle_errors++;
                if (idle_errors <= 5)
                    $display("%s: at %t in power-down, controls %b, the macro's %b, keeper %.3g A",
                             scenario, $realtime, controls, macro_controls, dut.macro.i_ref());
            end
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
        dout_held  = 8'h00;
        cal_asked  = 1'b0;
        settle_end = 0;
    end

    // replica reads on a settled bias
    // A replica read that the macro registers at the rise where PDM rises is
    // stopped by PD and its result dropped, so only reads with PDM low count.
    int unsettled_reads = 0;

    always @(dut.macro.since_r)
        if (!dut.macro.bias_settled && pdm !== 1'b1) begin
            unsettled_reads++;
            if (unsettled_reads <= 5)
                $display("%s: at %t a replica read while PBIAS settles", scenario, $realtime);
        end

    // hold window
    // Every hold test must decide exactly 8 us after the rise that starts the
    // replica's first read, at any rate: the macro's EN falls t_en_fall after
    // the deciding rise, and its line rose 1 ps plus t_rp after the first.
    int      hold_windows = 0;
    int      hold_window_errors = 0;
    bit      hold_strobe = 1'b0;
    realtime hold_start;
    realtime hold_window;

    always @(posedge dut.macro.en_r) begin
        hold_strobe = dut.macro.wle_l === 1'b0;
        hold_start  = dut.macro.since_r - dut.macro.t_rp - 0.001;
    end

    always @(negedge dut.macro.en_r)
        if (hold_strobe) begin
            hold_windows++;
            hold_window = $realtime - dut.macro.t_en_fall - hold_start;
            if (hold_window < 7999.99 || hold_window > 8000.01) begin
                hold_window_errors++;
                $display("%s: at %t a hold test of %.3f ns", scenario, $realtime, hold_window);
            end
        end

    // resets
    realtime reset_fall;
    realtime shortest_reset = 0.0;

    always @(rst_n)
        if (rst_n === 1'b0)
            reset_fall = $realtime;
        else if (rst_n === 1'b1 && (shortest_reset == 0.0 || $realtime - reset_fall < shortest_reset))
            shortest_reset = $realtime - reset_fall;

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
    // Rise n = 0 puts out the first step. Code c is judged at rise
    // (w + 1)c + w + 2 for a window of w cycles, where the last code also stops
    // the replica, and each rise is charged to the code judged next.
    int last_code;
    bit fail;

    function automatic int judged_at(input int code, input int window);
        return (window + 1) * code + window + 2;
    endfunction

    function automatic logic [4:0] replica_expected(input int n, input int window);
        int step;
        if (n < 0 || n >= judged_at(last_code, window))
            return 5'b00000;
        step = n % (window + 1);
        if (step == 0)
            return {2'b10, window == 1, 2'b01};
        if (step == window)
            return 5'b10110;
        return {2'b11, step == window - 1, 2'b01};
    endfunction

    function automatic logic [3:0] trim_expected(input int n, input int window);
        int judged;
        judged = (n < judged_at(0, window)) ? 0 : (n - judged_at(0, window)) / (window + 1) + 1;
        if (judged > last_code + 1)
            judged = last_code + 1;
        return (judged > 15) ? 4'd15 : 4'(judged);
    endfunction

    function automatic int code_of(input int n, input int window);
        int code;
        code = (n <= judged_at(0, window)) ? 0 : (n - 2) / (window + 1);
        return (code > 16) ? 16 : code;
    endfunction

    // Follows a calibration at the current RATE from the rise n = first,
    // until cal_done or for at most `rises` rises. Rise n = 0 puts out the
    // first step, or the end of the wake-up wait if that comes later, and every
    // rise before it must leave the replica idle, TRIM at 0 and cal_done low.
    // The count of rises to cal_done is printed from the rise n = origin, the
    // one named by `start`, and takes in any wait.
    task automatic follow_calibration(input int first, input int origin, input string start,
                                      input int rises = -1);
        int code_errors[17];
        int early_errors = 0;
        int later_errors = 0;
        int done = -1;
        int n;
        int restart_rise;
        int first_step;
        int from_origin;
        int window;
        int windows_before;
        int window_errors_before;
        logic [3:0] final_trim;

        window = window_of(rate);
        windows_before = hold_windows;
        window_errors_before = hold_window_errors;
        final_trim = (last_code == 15) ? 4'd15 : 4'(last_code + 1);
        foreach (code_errors[c])
            code_errors[c] = 0;

        restart_rise = rise + 1 - first;
        first_step = restart_rise;
        for (int k = 0; done < 0 && k < 1000 && (rises < 0 || k < rises); k++) begin
            @(posedge clk);
            #2;
            first_step = (settle_end > restart_rise) ? settle_end : restart_rise;
            n = rise - first_step;
            if ({act_r, hold_r, stb_r, wle, wlp} !== replica_expected(n, window)
                || trim !== trim_expected(n, window)
                || cal_done !== (n >= judged_at(last_code, window))) begin
                if ((n < 0) ? early_errors == 0 : code_errors[code_of(n, window)] == 0)
                    $display("%s: RATE %0d rise %0d replica %b trim %0d cal_done %b, expected %b trim %0d",
                             scenario, rate, n, {act_r, hold_r, stb_r, wle, wlp}, trim, cal_done,
                             replica_expected(n, window), trim_expected(n, window));
                if (n < 0)
                    early_errors++;
                else
                    code_errors[code_of(n, window)]++;
            end
            if (cal_done === 1'b1)
                done = n;
        end

        if (first_step > restart_rise + first)
            check(early_errors == 0,
                  $sformatf("RATE %0d: replica idle, trim 0 and cal_done low for the %0d rises before the first step",
                            rate, first_step - restart_rise - first));
        for (int c = 0; c <= last_code; c++)
            check(code_errors[c] == 0, $sformatf("RATE %0d code %0d: replica steps, trim and cal_done",
                                                 rate, c));
        for (int c = last_code + 1; c <= 16; c++)
            later_errors += code_errors[c];
        check(later_errors == 0, $sformatf("RATE %0d: no code after the last", rate));
        check(hold_window_errors == window_errors_before, $sformatf("RATE %0d: every hold test 8 us", rate));
        if (rises >= 0)
            return;

        from_origin = first_step - restart_rise - origin;
        check(done == judged_at(last_code, window),
              $sformatf("RATE %0d: cal_done at rise %0d, expected %0d", rate, done + from_origin,
                        judged_at(last_code, window) + from_origin));
        check(hold_windows - windows_before >= last_code + 1,
              $sformatf("RATE %0d: %0d hold tests for %0d codes", rate, hold_windows - windows_before,
                        last_code + 1));
        check(trim === final_trim, $sformatf("trim %0d, expected %0d", trim, final_trim));
        check(cal_fail === fail, $sformatf("cal_fail %b, expected %b", cal_fail, fail));
        if (start == "release" && rate == 2'd0)
            check(done + from_origin <= 160, "cal_done within 160 rises of the release at 1 MHz");
        $display("%s: RATE %0d cal_done at rise %0d after the %s, trim %0d, cal_fail %b, first step at rise %0d",
                 scenario, rate, done + from_origin, start, trim, cal_fail, from_origin);

        repeat (3) @(negedge clk);
        check({act_r, hold_r, stb_r, wle, wlp} === 5'b00000, "replica stopped after cal_done");
        check(cal_done === 1'b1 && cal_fail === fail && trim === final_trim, "result held");
    endtask

    // rises 1 and 2 are the synchroniser's, and rise 3 puts out the first step
    task automatic calibrate_after_reset();
        release_reset();
        follow_calibration(-2, -3, "release");
    endtask

    // a CAL pulse of two rises, sampled at the next one
    task automatic pulse_cal();
        @(negedge clk);
        cal = 1'b1;
        fork
            begin
                repeat (2) @(negedge clk);
                cal = 1'b0;
            end
        join_none
    endtask

    // a read of 5A first, which DOUT must hold through the calibration
    task automatic calibrate_on_request();
        singles("1");
        pulse_cal();
        follow_calibration(0, 0, "CAL rise");
    endtask

    // reads
    task automatic stop_rd();
        @(negedge clk);
        rd       = 1'b0;
        selected = 1'b0;
        repeat (3) @(negedge clk);
    endtask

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
        stop_rd();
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

    // power-down
    // PD is held while CLK runs its last rises, and the clock then stops low.
    task automatic stop_clock_after(input int rises);
        repeat (rises) @(posedge clk);
        clock_on = 1'b0;
        @(negedge clk);
        #1;
    endtask

    // The macro's supply current over a stopped clock must be its power-down current.
    task automatic check_power_down(input string what);
        real     charge_before;
        realtime time_before;
        real     current;

        check(pdm === 1'b1 && controls === '0 && macro_controls === '0,
              {what, ": pdm high and every control of the macro low"});
        check(dut.macro.i_ref() == 0.0, {what, ": no keeper current"});
        charge_before = dut.macro.supply_charge();
        time_before = $realtime;
        #10us;
        current = (dut.macro.supply_charge() - charge_before) / ($realtime - time_before) * 1e9;
        check(current > 0.999 * dut.macro.i_pd && current < 1.001 * dut.macro.i_pd,
              $sformatf("%s: supply current %.4g A in power-down, expected %.4g A", what, current,
                        dut.macro.i_pd));
    endtask

    // CAL during a read: the read in flight updates DOUT, and the calibration
    // then runs with rd held high and DOUT held.
    task automatic cal_during_read();
        @(negedge clk);
        rd       = 1'b1;
        selected = 1'b1;
        row      = 4'd2;
        @(negedge clk);
        row = 4'd0;
        @(negedge clk);
        cal = 1'b1;
        row = 4'd1;
        @(posedge clk);
        #2;
        check(cal_done === 1'b1 && act_d === 1'b0, "CAL during a read: no read taken, cal_done still high");
        @(negedge clk);
        cal = 1'b0;
        follow_calibration(0, 0, "read in flight");
        stop_rd();
    endtask

    // PD during a read, with the next read already taken: both reads end and
    // update DOUT, the last at the fall after the second rise, the clock stops,
    // and PD falls while it is stopped. Reads then run from the first rise at
    // the kept code while PBIAS settles.
    task automatic pd_during_read();
        logic [3:0] kept;
        realtime    woke;

        kept = trim;
        @(negedge clk);
        rd       = 1'b1;
        selected = 1'b1;
        row      = 4'd0;
        @(negedge clk);
        row = 4'd2;
        @(posedge clk);
        #100 pd = 1'b1;
        stop_clock_after(2);
        check(dout === words[2], "PD during a read: the read in flight updates dout");
        #5us;
        check_power_down("PD during a read");

        pd  = 1'b0;
        row = 4'd1;
        #3us clock_on = 1'b1;
        @(posedge clk);
        woke = $realtime;
        #2;
        check(act_d === 1'b1 && pdm === 1'b0, "PD low: a read from the first rise");
        check(trim === kept && cal_done === 1'b1, "PD low: the code kept, no recalibration");
        check(dut.macro.i_ref() == 0.0, "PD low: no keeper current while PBIAS settles");
        @(negedge clk);
        row = 4'd0;
        @(negedge clk);
        row = 4'd3;
        stop_rd();
        read_all();
        check(rise < settle_end, "PD low: reads taken through the wake-up wait");
        if ($realtime < woke + dut.macro.t_settle + 1.0)
            #(woke + dut.macro.t_settle + 1.0 - $realtime);
        check(dut.macro.i_ref() == trim * dut.macro.i_lsb,
              "PD low: the keeper current back once PBIAS has settled");
        read_all();
    endtask

    // PD while idle with the clock running: rd is ignored until PD falls, and
    // the rise that samples PD low takes a read.
    task automatic pd_while_idle();
        @(negedge clk);
        pd       = 1'b1;
        rd       = 1'b1;
        selected = 1'b1;
        row      = 4'd5;
        repeat (6) @(negedge clk);
        check(pdm === 1'b1 && act_d === 1'b0, "PD while idle: power-down from the first rise, rd ignored");
        pd = 1'b0;
        @(posedge clk);
        #2;
        check(act_d === 1'b1 && pdm === 1'b0, "PD low: a read from the first rise");
        stop_rd();
    endtask

    // The wake-up wait at 4 MHz: reads run through it, and a CAL rise in it
    // starts the calibration at once on the pins while its first replica step
    // waits for the end of the wait.
    task automatic cal_in_wait();
        pd_while_idle();
        read_all();
        check(rise < settle_end, "reads taken through the wake-up wait");
        pulse_cal();
        follow_calibration(0, 0, "CAL rise in the wait");
    endtask

    // A reset clears the wake-up wait. The reset is held until PBIAS has
    // settled, as the power-up order holds it, and the calibration of the reset
    // must then run as after any other.
    task automatic reset_in_wait();
        @(negedge clk);
        pd = 1'b1;
        repeat (3) @(negedge clk);
        pd = 1'b0;
        repeat (3) @(negedge clk);
        check(rise < settle_end, "reset in the wake-up wait");
        reset_mid_run();
        #(dut.macro.t_settle);
        calibrate_after_reset();
    endtask

    // PD during a calibration stops it after code 3, or within code 0 where
    // code 0 passes. The calibration starts again from code 0 on the pins at
    // the rise that samples PD low, and its first replica step comes twelve
    // hold windows later.
    task automatic pd_during_calibration();
        logic [3:0] kept;
        int         window;
        int         stop;

        window = window_of(rate);
        if (last_code > 0)
            stop = judged_at(3, window) + (window + 1) / 2;
        else
            stop = (window > 1) ? window - 1 : 1;

        singles("0");
        pulse_cal();
        follow_calibration(0, 0, "CAL rise", stop);
        kept = trim;
        @(negedge clk);
        pd       = 1'b1;
        rd       = 1'b1;
        selected = 1'b1;
        row      = 4'd4;
        @(posedge clk);
        #2;
        check({act_r, hold_r, stb_r, wle, wlp} === 5'b00000 && pdm === 1'b1 && cal_done === 1'b0,
              "PD during calibration: replica stopped, cal_done low");
        stop_clock_after(1);
        #5us;
        check_power_down("PD during calibration");
        check(trim === kept && cal_done === 1'b0, "PD during calibration: trim kept, cal_done low");

        pd = 1'b0;
        #3us clock_on = 1'b1;
        follow_calibration(0, 0, "PD fall");
        stop_rd();
    endtask

    // A CAL rise in power-down waits for PD to fall, and its first replica
    // step for the end of the wake-up wait.
    task automatic cal_during_power_down();
        singles("2");
        @(negedge clk);
        pd = 1'b1;
        repeat (3) @(negedge clk);
        cal = 1'b1;
        repeat (2) @(negedge clk);
        cal = 1'b0;
        repeat (3) @(negedge clk);
        check(cal_done === 1'b1 && act_r === 1'b0 && pdm === 1'b1, "CAL in power-down waits");
        pd = 1'b0;
        follow_calibration(0, 0, "PD fall");
    endtask

    // PD and CAL high across the release: power-down from the third rise, and
    // one calibration once PD falls. CAL alone across the release: the
    // calibration of the reset, run once.
    task automatic modes_across_reset();
        reset_mid_run();
        pd  = 1'b1;
        cal = 1'b1;
        repeat (2) @(negedge clk);
        #1;
        check(outputs === '0, "outputs zero in reset with pd and cal high");
        release_reset();
        repeat (2) @(posedge clk);
        #2;
        check(outputs === '0, "outputs zero until the synchroniser releases, pd and cal high");
        repeat (4) @(negedge clk);
        cal = 1'b0;
        check(pdm === 1'b1 && act_r === 1'b0 && cal_done === 1'b0, "PD across the release: power-down");
        repeat (3) @(negedge clk);
        pd = 1'b0;
        follow_calibration(0, 0, "PD fall");

        reset_mid_run();
        cal = 1'b1;
        calibrate_after_reset();
        @(negedge clk);
        cal = 1'b0;
        repeat (12) @(negedge clk);
        check(act_r === 1'b0 && cal_done === 1'b1, "CAL across the release: one calibration");
    endtask

    // scenarios, each with the replica column that the bench gives it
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

        // power-up with every register and the mode inputs unknown
        repeat (2) @(negedge clk);
        #100 rst_n = 1'b0;
        rd       = 1'b1;
        selected = 1'b1;
        row      = 4'd2;
        repeat (3) @(negedge clk);
        #1;
        check(outputs === '0, "outputs zero in reset with rd high and the mode inputs unknown");
        rate = 2'd3;
        pd   = 1'b1;
        cal  = 1'b1;
        repeat (2) @(negedge clk);
        #1;
        check(outputs === '0, "outputs zero in reset with pd and cal high");

        // the first release with CAL high (leaky), or with PD and CAL high (open_replica)
        rate = 2'd0;
        pd   = scenario == "open_replica";
        cal  = scenario == "leaky" || scenario == "open_replica";
        if (pd) begin
            release_reset();
            repeat (6) @(negedge clk);
            check(pdm === 1'b1 && act_r === 1'b0 && cal_done === 1'b0, "PD across the first release: power-down");
            pd  = 1'b0;
            cal = 1'b0;
            follow_calibration(0, 0, "PD fall");
        end else begin
            calibrate_after_reset();
            cal = 1'b0;
        end
        stop_rd();

        // reads at each rate
        read_all();
        set_rate(2'd1);
        read_all();
        set_rate(2'd2);
        read_all();

        // recalibration at each rate
        calibrate_on_request();
        read_all();
        set_rate(2'd1);
        calibrate_on_request();
        read_all();
        set_rate(2'd0);
        calibrate_on_request();
        read_all();

        // PD during calibration at each rate
        pd_during_calibration();
        read_all();
        set_rate(2'd1);
        pd_during_calibration();
        read_all();
        set_rate(2'd2);
        pd_during_calibration();
        read_all();
        set_rate(2'd0);

        if (scenario == "nominal") begin
            cal_during_read();
            pd_during_read();
            set_rate(2'd1);
            cal_in_wait();
            read_all();
            set_rate(2'd0);
            cal_during_power_down();
            read_all();

            // RATE 3 runs as 1 MHz
            set_rate(2'd3);
            calibrate_on_request();
            read_all();
            set_rate(2'd0);
            modes_across_reset();
            read_all();
            reset_in_wait();
            read_all();

            // reset during a burst, then the calibration of a reset at 4 MHz and 125 kHz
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
            set_rate(2'd1);
            calibrate_after_reset();
            stop_rd();
            read_all();
            reset_mid_run();
            set_rate(2'd2);
            calibrate_after_reset();
            read_all();
        end

        repeat (4) @(negedge clk);
        check(due.size() == 0, "every read answered");
        check(reads > 0, "reads were checked");
        check(act_errors == 0, $sformatf("act_d and stb_d follow rd, cal_done, PD and CAL, %0d rises wrong",
                                         act_errors));
        check(dout_changes == 0, $sformatf("dout changes only on reads, %0d edges wrong", dout_changes));
        check(pdm_errors == 0, $sformatf("pdm follows PD after the read in flight, %0d rises wrong", pdm_errors));
        check(idle_errors == 0, $sformatf("every channel idle in power-down, %0d rises wrong", idle_errors));
        check(hold_windows > 0 && hold_window_errors == 0,
              $sformatf("%0d hold tests, %0d not 8 us", hold_windows, hold_window_errors));
        check(unsettled_reads == 0, $sformatf("every replica read on a settled bias, %0d not", unsettled_reads));

        $display("logic_tb: scenario %s reads %0d hold_tests %0d", scenario, reads, hold_windows);
        $display("logic_tb: scenario %s shortest reset %.1f ns", scenario, shortest_reset);
        $display("logic_tb: scenario %s checks %0d failures %0d unknown_outputs %0d",
                 scenario, checks, failures, unknown_outputs);
        $finish;
    end

    initial begin
        #20ms;
        $fatal(1, "logic_tb: scenario %s still running at 20 ms", scenario);
    end

endmodule
