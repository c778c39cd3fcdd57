`timescale 1ns / 1ps

// Real-number model of the analog macro: nine slices, their timing and bias,
// and the replica column. Levels are in volts, charges in coulombs, currents in
// amperes and times in ns. Every parameter comes from a plusarg.
module vicra_macro (
    input  logic       clk,
    input  logic       act_d,
    input  logic       stb_d,
    input  logic       act_r,
    input  logic       hold_r,
    input  logic       stb_r,
    input  logic       wle,
    input  logic       wlp,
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
    real c_p;         // RP driver and shared lines, switched each read, per bit
    real c_init;      // recharged from VDD, per volt of a '1', while INIT empties it
    real i_lsb;       // DAC unit
    real i_static;    // whole macro between edges, IREF included
    real i_leak;      // a data column, selected cell programmed
    real i_leak_r;    // replica column, programmed cells selected
    real i_cell;      // erased cell of a data column
    real i_cell_r;    // erased cell of the replica column
    real v_trip;      // sensing inverter
    real t_rp;        // CLK rise to RP rise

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
        c_p      = parameter_value("c_p");
        c_init   = parameter_value("c_init");
        i_lsb    = parameter_value("i_lsb");
        i_static = parameter_value("i_static");
        i_leak   = parameter_value("i_leak");
        i_leak_r = parameter_value("i_leak_r");
        i_cell   = parameter_value("i_cell");
        i_cell_r = parameter_value("i_cell_r");
        v_trip   = parameter_value("v_trip");
        t_rp     = parameter_value("t_rp");
    end

    // equations
    function automatic real v_start(input real c_line);
        return vdd * c_r / (c_r + c_line);
    endfunction

    function automatic real i_ref();
        return trim * i_lsb;
    endfunction

    // A line starts at V_start and moves with the net current into C_R + C_S.
    function automatic real level(input real start, input real slope, input real since);
        real v;
        v = start + slope * ($realtime - since) * 1e-9;
        return (v < 0.0) ? 0.0 : (v > vdd) ? vdd : v;
    endfunction

    // The keeper lifts C_R + C_S from V_start with I_ref less the leakage, and
    // never by more than (C_R + C_S)(VDD - V_start).
    function automatic real keeper_charge(input real start, input real slope, input real since);
        return (c_r + c_s) * (level(start, slope, since) - start);
    endfunction

    // supply charge, events plus the static current
    real q_events = 0.0;

    function automatic real supply_charge();
        return q_events + i_static * $realtime * 1e-9;
    endfunction

    // controls, latched while CLK is low
    logic act_d_l = 1'b0, stb_d_l = 1'b0;
    logic act_r_l = 1'b0, hold_r_l = 1'b0, stb_r_l = 1'b0, wle_l = 1'b0, wlp_l = 1'b0;

    always @(posedge clk)
        {act_d_l, stb_d_l, act_r_l, hold_r_l, stb_r_l, wle_l, wlp_l}
            <= {act_d, stb_d, act_r, hold_r, stb_r, wle, wlp};

    // data slices
    real start_d[8], slope_d[8];
    real since_d = 0.0;
    bit  reading = 1'b0;
    bit  one[8];

    always @(posedge clk) begin
        // INIT ends the last read. The keeper's charge into C_R flows back through
        // the RP driver while RP is high, so the supply keeps only the C_S share.
        // RP is still high for part of INIT's edge, which recharges c_init.
        if (reading)
            foreach (one[b])
                if (one[b])
                    q_events += keeper_charge(start_d[b], slope_d[b], since_d) * c_s / (c_r + c_s)
                                + c_init * level(start_d[b], slope_d[b], since_d);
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
            start_r = v_start(c_sr);
            slope_r = wle_l ? -(i_cell_r - i_ref()) / (c_r + c_sr)
                            : (i_ref() - (wlp_l ? i_leak_r : 0.0)) / (c_r + c_sr);
        end
    end

    // strobes on the CLK fall
    // The latches power up unknown, so the controller must never pass them on
    // before a strobe.
    initial {q, qr} = 'x;

    always @(negedge clk) begin
        if (stb_d_l)
            foreach (q[b])
                q[b] <= level(start_d[b], slope_d[b], since_d) > v_trip;
        if (stb_r_l)
            qr <= level(start_r, slope_r, since_r) > v_trip;
    end

endmodule
