`timescale 1ns / 1ps

// Real-number model of the analog macro: nine slices, their timing and bias,
// and the replica column. Levels are in volts, charges in coulombs, currents in
// amperes and times in ns. Every parameter comes from a plusarg, and those of
// power-down are read at the first power-down, so that a bench which never
// powers down need not give them.
module vicra_macro (
    input  logic       clk,
    input  logic       act_d,
    input  logic       stb_d,
    input  logic       act_r,
    input  logic       hold_r,
    input  logic       stb_r,
    input  logic       wle,
    input  logic       wlp,
    input  logic       pdm,
    input  logic [3:0] trim,
    input  logic [7:0] erased,
    output logic [7:0] q,
    output logic       qr
);

    // block parameters
    real vdd;
    real c_r;         // reading capacitor
    real c_s;         // data bit line
    real c_sr;        // replica bit line with its programmed cells selected
    real c_r_r;       // the replica slice's own reading capacitor
    real c_p;         // RP driver and shared lines, switched each read, per bit
    real c_init;      // recharged from VDD, per volt of a '1', while INIT empties it
    real c_q_rise;    // Q's wire and the latch's nodes charged when Q rises, per bit
    real c_q_fall;    // the latch's other nodes charged when Q falls, per bit
    real i_lsb;       // DAC unit
    real i_static;    // whole macro between edges, IREF included
    real i_leak;      // a data column, selected cell programmed
    real i_leak_r;    // replica column, programmed cells selected
    real i_cell;      // erased cell of a data column
    real i_cell_r;    // erased cell of the replica column
    real v_trip;      // sensing inverter
    real t_rp;        // CLK rise to RP rise
    real t_init;      // CLK rise to INIT rise
    real t_en_rise;   // CLK fall to EN rise, in a strobed cycle
    real t_en_fall;   // CLK rise to EN fall
    real i_pd;        // whole macro in power-down
    real t_settle;    // PDM fall to a settled PBIAS

    // current through INV1 and the sensing inverter against the line's level,
    // with EN low and with EN high, and its integral over the level
    real rest_level[$], rest_low[$], rest_high[$];
    real rest_area_low[$], rest_area_high[$];

    function automatic real parameter_value(input string name);
        real value;
        if (!$value$plusargs({name, "=%f"}, value))
            $fatal(1, "vicra_macro: no +%s= given", name);
        return value;
    endfunction

    initial begin
        vdd      = parameter_value("vdd");
        c_r      = parameter_value("c_r");
        c_s      = parameter_value("c_s");
        c_sr     = parameter_value("c_sr");
        c_r_r    = parameter_value("c_r_r");
        c_p      = parameter_value("c_p");
        c_init   = parameter_value("c_init");
        c_q_rise = parameter_value("c_q_rise");
        c_q_fall = parameter_value("c_q_fall");
        i_lsb    = parameter_value("i_lsb");
        i_static = parameter_value("i_static");
        i_leak   = parameter_value("i_leak");
        i_leak_r = parameter_value("i_leak_r");
        i_cell   = parameter_value("i_cell");
        i_cell_r = parameter_value("i_cell_r");
        v_trip   = parameter_value("v_trip");
        t_rp     = parameter_value("t_rp");
        t_init   = parameter_value("t_init");
        t_en_rise = parameter_value("t_en_rise");
        t_en_fall = parameter_value("t_en_fall");
        read_rest_table();
    end

    // +rest_table=level:low:high,level:low:high,... in rising levels, from 0 to VDD
    task automatic read_rest_table();
        string text, entry;
        real   level, low, high;
        int    first;

        if (!$value$plusargs("rest_table=%s", text))
            $fatal(1, "vicra_macro: no +rest_table= given");
        first = 0;
        for (int i = 0; i <= text.len(); i++)
            if (i == text.len() || text[i] == ",") begin
                entry = text.substr(first, i - 1);
                if ($sscanf(entry, "%f:%f:%f", level, low, high) != 3)
                    $fatal(1, "vicra_macro: unreadable rest current entry '%s'", entry);
                if (rest_level.size() > 0 && level <= rest_level[$])
                    $fatal(1, "vicra_macro: rest current levels must rise, at '%s'", entry);
                rest_level.push_back(level);
                rest_low.push_back(low);
                rest_high.push_back(high);
                first = i + 1;
            end
        if (rest_level.size() < 2 || rest_level[0] > 1e-6 || rest_level[$] < vdd - 1e-6)
            $fatal(1, "vicra_macro: the rest current table must span 0 to %.3f V", vdd);

        rest_area_low.push_back(0.0);
        rest_area_high.push_back(0.0);
        for (int k = 1; k < rest_level.size(); k++) begin
            rest_area_low.push_back(rest_area_low[k - 1]
                                    + (rest_low[k - 1] + rest_low[k]) / 2 * (rest_level[k] - rest_level[k - 1]));
            rest_area_high.push_back(rest_area_high[k - 1]
                                     + (rest_high[k - 1] + rest_high[k]) / 2 * (rest_level[k] - rest_level[k - 1]));
        end
    endtask

    // equations
    function automatic real v_start(input real c_line);
        return vdd * c_r / (c_r + c_line);
    endfunction

    function automatic real v_start_r();
        return vdd * c_r_r / (c_r_r + c_sr);
    endfunction

    // no DAC unit conducts from PDM's rise until PBIAS has settled after its fall
    bit bias_settled = 1'b1;

    function automatic real i_ref();
        return bias_settled ? trim * i_lsb : 0.0;
    endfunction

    // A line starts at V_start and moves with the net current into C_R + C_S.
    function automatic real level_at(input real start, input real slope, input real since, input real t);
        real v;
        v = start + slope * (t - since) * 1e-9;
        return (v < 0.0) ? 0.0 : (v > vdd) ? vdd : v;
    endfunction

    function automatic real level(input real start, input real slope, input real since);
        return level_at(start, slope, since, $realtime);
    endfunction

    // Time in ns, from now, at which the line crosses the trip, or -1 if it does not.
    function automatic real crossing_delay(input real start, input real slope, input real since);
        real now_level, when;
        now_level = level(start, slope, since);
        if (slope == 0.0 || (now_level > v_trip) == (slope > 0.0))
            return -1.0;
        when = since + (v_trip - start) / slope * 1e9;
        return (when > $realtime) ? when - $realtime : -1.0;
    endfunction

    // rest current
    function automatic real rest_current(input real v, input bit en);
        int k;
        real share;
        for (k = 1; k < rest_level.size() - 1 && rest_level[k] < v; k++)
            ;
        share = (v - rest_level[k - 1]) / (rest_level[k] - rest_level[k - 1]);
        return en ? rest_high[k - 1] + share * (rest_high[k] - rest_high[k - 1])
                  : rest_low[k - 1] + share * (rest_low[k] - rest_low[k - 1]);
    endfunction

    // integral of the rest current over the level from 0 to v, in A V
    function automatic real rest_area(input real v, input bit en);
        int k;
        real low, step;
        for (k = 1; k < rest_level.size() - 1 && rest_level[k] < v; k++)
            ;
        low = rest_current(rest_level[k - 1], en);
        step = v - rest_level[k - 1];
        return (en ? rest_area_high[k - 1] : rest_area_low[k - 1])
               + (low + rest_current(v, en)) / 2 * step;
    endfunction

    // Charge of the rest current from t0 to t1 (ns) along a line. Over the
    // stretch where the line moves, dt = dV / slope, so the charge is the area
    // under the table over the slope; at a rail the current is constant.
    function automatic real rest_charge(input real start, input real slope, input real since,
                                        input real t0, input real t1, input bit en);
        real v0, v1, rail_time, moving_end;
        if (t1 <= t0)
            return 0.0;
        v0 = level_at(start, slope, since, t0);
        v1 = level_at(start, slope, since, t1);
        // a line that barely moves would lose the area to rounding
        if (v1 - v0 < 1e-6 && v0 - v1 < 1e-6)
            return rest_current((v0 + v1) / 2, en) * (t1 - t0) * 1e-9;
        rail_time = since + ((slope > 0.0 ? vdd : 0.0) - start) / slope * 1e9;
        moving_end = (rail_time < t1) ? ((rail_time > t0) ? rail_time : t0) : t1;
        v1 = level_at(start, slope, since, moving_end);
        return (rest_area(v1, en) - rest_area(v0, en)) / slope
               + rest_current(v1, en) * (t1 - moving_end) * 1e-9;
    endfunction

    // The keeper lifts C_R + C_S from V_start with I_ref less the leakage, and
    // never by more than (C_R + C_S)(VDD - V_start). A line that the leakage
    // lowers while PBIAS settles draws nothing from the supply.
    function automatic real keeper_charge(input real start, input real slope, input real since);
        real lift;
        lift = level(start, slope, since) - start;
        return (lift > 0.0) ? (c_r + c_s) * lift : 0.0;
    endfunction

    // supply charge, events plus the static current
    real     q_events = 0.0;
    real     q_static = 0.0;
    realtime static_since = 0.0;
    bit      powered_down = 1'b0;

    function automatic real static_current();
        return powered_down ? i_pd : i_static;
    endfunction

    function automatic real supply_charge();
        return q_events + q_static + static_current() * ($realtime - static_since) * 1e-9;
    endfunction

    // power-down
    // The keeper current of a read is the one at its RP rise. No read is in
    // flight when PDM rises, and after PDM falls the DAC counts as off until
    // PBIAS has settled from VDD, t_settle later, so a read or a hold test
    // that starts in that time runs with no keeper.
    bit   power_down_read = 1'b0;
    event woken;

    always @(pdm) begin
        q_static += static_current() * ($realtime - static_since) * 1e-9;
        static_since = $realtime;
        if (pdm === 1'b1 && !powered_down) begin
            if (!power_down_read) begin
                i_pd     = parameter_value("i_pd");
                t_settle = parameter_value("t_settle");
                power_down_read = 1'b1;
            end
            powered_down = 1'b1;
            bias_settled = 1'b0;
        end else if (pdm !== 1'b1 && powered_down) begin
            powered_down = 1'b0;
            -> woken;
        end
    end

    always begin
        @(woken);
        fork
            #(t_settle) bias_settled = 1'b1;
            @(posedge pdm);
        join_any
        disable fork;
    end

    // controls, latched while CLK is low
    logic act_d_l = 1'b0, stb_d_l = 1'b0;
    logic act_r_l = 1'b0, hold_r_l = 1'b0, stb_r_l = 1'b0, wle_l = 1'b0, wlp_l = 1'b0;

    always @(posedge clk)
        {act_d_l, stb_d_l, act_r_l, hold_r_l, stb_r_l, wle_l, wlp_l}
            <= {act_d, stb_d, act_r, hold_r, stb_r, wle, wlp};

    // EN of each channel is NOR(stb_b, clock): high through the low half of a
    // strobed cycle, falling just after the rise that ends it. Its delays from
    // the clock edges matter, because the controller takes Q at the fall where
    // the next read's EN rise opens the latch again.
    logic en_d = 1'b0, en_r = 1'b0;

    always @(negedge clk) begin
        if (stb_d_l)
            en_d <= #(t_en_rise) 1'b1;
        if (stb_r_l)
            en_r <= #(t_en_rise) 1'b1;
    end

    always @(posedge clk) begin
        en_d <= #(t_en_fall) 1'b0;
        en_r <= #(t_en_fall) 1'b0;
    end

    // data slices
    real start_d[8], slope_d[8];
    real since_d = 0.0, en_since_d = 0.0;
    bit  reading = 1'b0;
    bit  one[8];

    always @(posedge en_d)
        en_since_d = $realtime;

    // selection of an erased cell, per bit
    real erased_since[8];

    for (genvar b = 0; b < 8; b++) begin : selection
        always @(posedge erased[b])
            erased_since[b] = $realtime;
    end

    // A '1' stays on its line after the rise that ends its read, with RP high,
    // until INIT rises. An erased cell of a row selected in that gap empties it,
    // and the RP driver refills C_R from VDD for what the line loses.
    real ending_level[8];
    bit  ending_one[8];
    real ending_rise;

    task automatic end_ones();
        real gap, drop, v_end;
        #(t_init);
        foreach (ending_one[b])
            if (ending_one[b]) begin
                v_end = ending_level[b];
                if (erased[b]) begin
                    gap = $realtime - ((erased_since[b] > ending_rise) ? erased_since[b] : ending_rise);
                    drop = (i_cell - i_ref()) * gap * 1e-9 / (c_r + c_s);
                    drop = (drop > v_end) ? v_end : (drop < 0.0) ? 0.0 : drop;
                    q_events += c_r * drop;
                    v_end -= drop;
                end
                q_events += c_init * v_end;
            end
    endtask

    always @(posedge clk) begin
        // INIT ends the last read. The keeper's charge into C_R flows back through
        // the RP driver while RP is high, so the supply keeps only the C_S share.
        // RP is still high for part of INIT's edge, which recharges c_init.
        if (reading) begin
            ending_rise = $realtime;
            foreach (one[b]) begin
                ending_one[b] = one[b];
                ending_level[b] = level(start_d[b], slope_d[b], since_d);
                if (one[b])
                    q_events += keeper_charge(start_d[b], slope_d[b], since_d) * c_s / (c_r + c_s);
                q_events += rest_charge_of_read(start_d[b], slope_d[b]);
            end
            fork
                end_ones();
            join_none
        end
        reading = 1'b0;
        foreach (start_d[b])
            start_d[b] = 0.0;
        foreach (slope_d[b])
            slope_d[b] = 0.0;

        #0.001;
        if (act_d_l) begin
            #(t_rp);
            since_d = $realtime;
            reading = 1'b1;
            q_events += 8 * vdd * c_p;
            foreach (one[b]) begin
                one[b] = !erased[b];
                start_d[b] = v_start(c_s);

                // RP's rise lifts C_R's bottom plate, and a '0' then falls with RP high
                q_events += one[b] ? c_r * (vdd - start_d[b]) : c_r * vdd;
                slope_d[b] = one[b] ? (i_ref() - i_leak) / (c_r + c_s)
                                    : -(i_cell - i_ref()) / (c_r + c_s);
            end
        end
    end

    // rest current of one line from RP's rise to now, with EN high from its
    // rise if it rose during the read
    function automatic real rest_charge_of_read(input real start, input real slope);
        real en_from;
        en_from = (en_since_d > since_d) ? en_since_d : $realtime;
        return rest_charge(start, slope, since_d, since_d, en_from, 1'b0)
               + rest_charge(start, slope, since_d, en_from, $realtime, 1'b1);
    endfunction

    // replica slice
    // Its supply charge is left out, because it reads only during calibration,
    // which no current figure covers.
    real start_r = 0.0, slope_r = 0.0, since_r = 0.0;

    always @(posedge clk) begin
        #0.001;
        if (!act_r_l) begin
            start_r = 0.0;
            slope_r = 0.0;
        end else if (!hold_r_l) begin
            start_r = 0.0;
            slope_r = 0.0;
            #(t_rp);
            since_r = $realtime;
            start_r = v_start_r();
            slope_r = wle_l ? -(i_cell_r - i_ref()) / (c_r_r + c_sr)
                            : (i_ref() - (wlp_l ? i_leak_r : 0.0)) / (c_r_r + c_sr);
        end
    end

    // latches
    // While EN is high the clocked inverter drives the latch, so Q follows the
    // line and flips where the line crosses the trip. EN falls just after the
    // rise that ends the read, and the latch keeps that decision until EN rises
    // again, after the next fall at the earliest. The line's slope is taken at
    // EN's rise, because the read's state is cleared at the rise, before EN falls.
    // The latches power up unknown, so the controller must never pass them on
    // before a strobe.
    initial {q, qr} = 'x;

    // A rise of Q charges its wire to the macro's pin and the latch's inner node Y
    // from VDD, a fall the nodes X and Z. The latches power up unknown, and their
    // first decision is charged as neither.
    function automatic void set_q(input logic [2:0] b, input logic value);
        if (q[b] === 1'b0 && value === 1'b1)
            q_events += c_q_rise * vdd;
        else if (q[b] === 1'b1 && value === 1'b0)
            q_events += c_q_fall * vdd;
        q[b] = value;
    endfunction

    for (genvar b = 0; b < 8; b++) begin : data_latch
        real wait_ns;
        bit  rising;

        always @(posedge en_d) begin
            set_q(b, level(start_d[b], slope_d[b], since_d) > v_trip);
            wait_ns = crossing_delay(start_d[b], slope_d[b], since_d);
            rising = slope_d[b] > 0.0;
            if (wait_ns >= 0.0) begin
                fork
                    #(wait_ns) set_q(b, rising);
                    @(negedge en_d);
                join_any
                disable fork;
            end
        end
    end

    real wait_r;
    bit  rising_r;

    always @(posedge en_r) begin
        qr = level(start_r, slope_r, since_r) > v_trip;
        wait_r = crossing_delay(start_r, slope_r, since_r);
        rising_r = slope_r > 0.0;
        if (wait_r >= 0.0) begin
            fork
                #(wait_r) qr = rising_r;
                @(negedge en_r);
            join_any
            disable fork;
        end
    end

endmodule
