vicra_ctrl co-simulation smoke test

* models, typical
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/corners/tt.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/corners/tt/specialized_cells.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice
.temp 27
.param vdd=1.8

.subckt input_inverter in out vdd vss
* minimum, as a macro input stage
xmn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* twice the nfet, trip near vdd/2
xmp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends

vsupply vdd 0 {vdd}

* clock, reset and read request
vclk clk_src 0 pulse(0 {vdd} 1u 0.5n 0.5n 0.4995u 1u)
vrst rst_src 0 pwl(0 0 2.5u 0 2.5005u {vdd})
vrd rd_src 0 pwl(0 0 25.5u 0 25.5005u {vdd} 26.5u {vdd} 26.5005u 0)
rclk clk_src clk 1k
rrst rst_src rst_n 1k
rrd rd_src rd 1k

* replica result, low except at rise 21, so code 0 fails and code 1 passes
vqr qr_src 0 pwl(0 0 22.5u 0 22.5005u {vdd} 23.5u {vdd} 23.5005u 0)
rqr qr_src qr 1k

* modes: 1 MHz, awake, no recalibration
rrate0 0 rate0 1k
rrate1 0 rate1 1k
rpd 0 pd 1k
rcal 0 cal 1k

* data word a5
vhigh high 0 {vdd}
rq7 high q7 1k
rq6 0 q6 1k
rq5 high q5 1k
rq4 0 q4 1k
rq3 0 q3 1k
rq2 high q2 1k
rq1 0 q1 1k
rq0 high q0 1k

* controller
abridge_in [cal pd rate1 rate0 qr q7 q6 q5 q4 q3 q2 q1 q0 rd rst_n clk]
+ [cal_dig pd_dig rate1_dig rate0_dig qr_dig q7_dig q6_dig q5_dig q4_dig q3_dig q2_dig q1_dig q0_dig rd_dig rst_n_dig clk_dig] adc
.model adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=0.5n fall_delay=0.5n

* d_cosim takes each vector msb first, so in[15] (cal) and out[21] (pdm) lead
actrl [cal_dig pd_dig rate1_dig rate0_dig qr_dig q7_dig q6_dig q5_dig q4_dig q3_dig q2_dig q1_dig q0_dig rd_dig rst_n_dig clk_dig]
+ [pdm_dig dout7_dig dout6_dig dout5_dig dout4_dig dout3_dig dout2_dig dout1_dig dout0_dig
+ cal_fail_dig cal_done_dig trim3_dig trim2_dig trim1_dig trim0_dig
+ wlp_dig wle_dig stb_r_dig hold_r_dig act_r_dig stb_d_dig act_d_dig] ctrl
.model ctrl d_cosim simulation="build/ctrl/vicra_ctrl_cosim.so" delay=0.5n

abridge_out [pdm_dig dout7_dig dout6_dig dout5_dig dout4_dig dout3_dig dout2_dig dout1_dig dout0_dig
+ cal_fail_dig cal_done_dig trim3_dig trim2_dig trim1_dig trim0_dig
+ wlp_dig wle_dig stb_r_dig hold_r_dig act_r_dig stb_d_dig act_d_dig]
+ [pdm dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 cal_fail cal_done trim3 trim2 trim1 trim0
+ wlp wle stb_r hold_r act_r stb_d act_d] dac
.model dac dac_bridge out_low=0 out_high={vdd} t_rise=0.5n t_fall=0.5n

* one macro input inverter on every output
xload_dout7 dout7 dout7_b vdd 0 input_inverter
xload_dout6 dout6 dout6_b vdd 0 input_inverter
xload_dout5 dout5 dout5_b vdd 0 input_inverter
xload_dout4 dout4 dout4_b vdd 0 input_inverter
xload_dout3 dout3 dout3_b vdd 0 input_inverter
xload_dout2 dout2 dout2_b vdd 0 input_inverter
xload_dout1 dout1 dout1_b vdd 0 input_inverter
xload_dout0 dout0 dout0_b vdd 0 input_inverter
xload_cal_fail cal_fail cal_fail_b vdd 0 input_inverter
xload_cal_done cal_done cal_done_b vdd 0 input_inverter
xload_trim3 trim3 trim3_b vdd 0 input_inverter
xload_trim2 trim2 trim2_b vdd 0 input_inverter
xload_trim1 trim1 trim1_b vdd 0 input_inverter
xload_trim0 trim0 trim0_b vdd 0 input_inverter
xload_wlp wlp wlp_b vdd 0 input_inverter
xload_wle wle wle_b vdd 0 input_inverter
xload_stb_r stb_r stb_r_b vdd 0 input_inverter
xload_hold_r hold_r hold_r_b vdd 0 input_inverter
xload_act_r act_r act_r_b vdd 0 input_inverter
xload_stb_d stb_d stb_d_b vdd 0 input_inverter
xload_act_d act_d act_d_b vdd 0 input_inverter
xload_pdm pdm pdm_b vdd 0 input_inverter

.control
set num_threads=1
save vdd rst_n clk cal_done cal_fail act_d trim0 trim1 trim2 trim3
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7
tran 2n 30u

* cycle of cal_done, counted in clk rises from the rst_n rise
let t_done = -1
meas tran t_rst when v(rst_n)=0.9 rise=1
meas tran t_done when v(cal_done)=0.9 rise=1
if t_done > 0
  let cal_done_cycle = ceil((t_done - t_rst) / 1u)
else
  let cal_done_cycle = -1
end

let high = v(vdd) / 2
let trim_bits = (v(trim0) gt high) + 2 * (v(trim1) gt high) + 4 * (v(trim2) gt high) + 8 * (v(trim3) gt high)
let dout_bits = (v(dout0) gt high) + 2 * (v(dout1) gt high) + 4 * (v(dout2) gt high) + 8 * (v(dout3) gt high)
+ + 16 * (v(dout4) gt high) + 32 * (v(dout5) gt high) + 64 * (v(dout6) gt high) + 128 * (v(dout7) gt high)
let cal_fail_bit = v(cal_fail) gt high
meas tran trim_end find trim_bits at=29.9u
meas tran cal_fail_end find cal_fail_bit at=29.9u
meas tran dout_28u4 find dout_bits at=28.4u
meas tran dout_28u9 find dout_bits at=28.9u

* a5 must reach dout at the fall after the second rise after rd, not on that rise
echo "cal_done_cycle = $&cal_done_cycle"
echo "trim = $&trim_end"
echo "cal_fail = $&cal_fail_end"
echo "dout_before = $&dout_28u4"
echo "dout = $&dout_28u9"
.endc

.end
