vicra_timing cycle test at tt and 1 MHz

.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_global.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt/specialized_cells.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice
.temp 27
.param vdd=1.8

.include ../../benches/fgcell.spice
.include ../../cells/vicra_timing.spice
.include ../../cells/vicra_replica.spice

* supplies
VDDT vddt 0 {vdd}

* clock, rising at 100 ns + k us
VCLK clk_source 0 PULSE(0 {vdd} 99.5n 1n 1n 499n 1000n)
RCLK clk_source CLK 100

* controller outputs, 5 ns after each rise
* one read in cycle 0, reads from cycle 3 on, replica pulse, two holds and a '0' read
VACTD actd_source 0 PWL(0 0 105n 0 105.5n {vdd} 1105n {vdd} 1105.5n 0 3105n 0 3105.5n {vdd})
RACTD actd_source ACTD 1k
VSTBD stbd_source 0 PWL(0 0 105n 0 105.5n {vdd} 1105n {vdd} 1105.5n 0 3105n 0 3105.5n {vdd})
RSTBD stbd_source STBD 1k
VACTR actr_source 0 PWL(0 0 105n 0 105.5n {vdd} 4105n {vdd} 4105.5n 0)
RACTR actr_source ACTR 1k
VHOLDR holdr_source 0 PWL(0 0 1105n 0 1105.5n {vdd} 3105n {vdd} 3105.5n 0)
RHOLDR holdr_source HOLDR 1k
VSTBR stbr_source 0 PWL(0 0 2105n 0 2105.5n {vdd} 4105n {vdd} 4105.5n 0)
RSTBR stbr_source STBR 1k
VWLEI wlei_source 0 PWL(0 0 3105n 0 3105.5n {vdd} 4105n {vdd} 4105.5n 0)
RWLEI wlei_source WLEI 1k
VWLPI wlpi_source 0 PWL(0 0 105n 0 105.5n {vdd} 3105n {vdd} 3105.5n 0)
RWLPI wlpi_source WLPI 1k
VTRIM0 trim0_source 0 PWL(0 0 105n 0 105.5n {vdd})
RTRIM0 trim0_source TRIM0 1k
VTRIM1 trim1_source 0 PWL(0 0 3105n 0 3105.5n {vdd})
RTRIM1 trim1_source TRIM1 1k
VTRIM2 trim2_source 0 PWL(0 0)
RTRIM2 trim2_source TRIM2 1k
VTRIM3 trim3_source 0 PWL(0 0)
RTRIM3 trim3_source TRIM3 1k

XT CLK ACTD STBD ACTR HOLDR STBR WLEI WLPI TRIM0 TRIM1 TRIM2 TRIM3
+ INITD RPD END INITR RPR ENR WLE WLP TB0 TB1 TB2 TB3 vddt 0 vicra_timing

* data channel loads
XMN0 0 INITD 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN1 0 INITD 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2 0 INITD 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN3 0 INITD 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN4 0 INITD 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN5 0 INITD 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN6 0 INITD 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN7 0 INITD 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
CWI INITD 0 30f
* eight rp driver inputs at 2 fF and 30 fF of wire
CRP RPD 0 46f
* eight enable gates at 3 fF and 30 fF of wire
CEN END 0 54f

* replica channel loads, one slice and 5 fF of wire
XMNR 0 INITR 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
CWIR INITR 0 5f
CRPR RPR 0 7f
CENR ENR 0 8f

* trim lines, nine switch gates at 1 fF and 10 fF of wire
CTB0 TB0 0 19f
CTB1 TB1 0 19f
CTB2 TB2 0 19f
CTB3 TB3 0 19f

* replica column on WLE and WLP
VCG vcg 0 1.2
VCGP vcgp 0 0
VBLR blr 0 {vdd}
XR blr WLE WLP vcg vcgp 0 vicra_replica
CWE WLE 0 10f
CWP WLP 0 10f

.control
set num_threads=1
save CLK vddt INITD RPD END INITR RPR ENR i(VDDT)
tran 0.5n 7100n
let half = mean(v(vddt))/2
* read at rise 5: pulse 20 to 60 ns, rp up 2 ns or more after init, en down before init
meas tran initd_rise when v(INITD)=half rise=1 td=5095n
meas tran initd_fall when v(INITD)=half fall=1 td=5095n
meas tran rpd_fall when v(RPD)=half fall=1 td=5095n
meas tran rpd_rise when v(RPD)=half rise=1 td=5095n
meas tran end_fall when v(END)=half fall=1 td=5095n
let initd_width = initd_fall - initd_rise
let rpd_after_initd = rpd_rise - initd_fall
let rpd_fall_after_initd_rise = rpd_fall - initd_rise
let end_ahead_of_initd = initd_rise - end_fall
print initd_width rpd_after_initd rpd_fall_after_initd_rise end_ahead_of_initd
* the single read of cycle 0 runs from rise 1 to rise 2 only
meas tran idle_initd_rise when v(INITD)=half rise=1 td=2095n
meas tran idle_end_fall when v(END)=half fall=1 td=2095n
meas tran end_first_rise when v(END)=half rise=1 td=102n
meas tran end_second_rise when v(END)=half rise=2 td=102n
let end_ahead_of_idle_initd = idle_initd_rise - idle_end_fall
print end_ahead_of_idle_initd end_first_rise end_second_rise
* hold cycles at rises 2 and 3 must keep INITR low and RPR high
meas tran initr_hold_max max v(INITR) from=2095n to=3400n
meas tran rpr_hold_min min v(RPR) from=2095n to=3400n
meas tran initr_rise when v(INITR)=half rise=1 td=4095n
meas tran initr_fall when v(INITR)=half fall=1 td=4095n
let initr_width = initr_fall - initr_rise
print initr_hold_max rpr_hold_min initr_width
* supply current with the data channel reading every cycle
meas tran idd avg i(VDDT) from=6050n to=7050n
let idd_ua = -idd*1e6
print idd_ua
.endc

.end
