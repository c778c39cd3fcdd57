vicra_timing cycle test at tt and 1 MHz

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

.include ../../cells/vicra_timing.spice
.include ../../cells/vicra_replica.spice

.include ../../benches/timing_load.spice

* supplies, the block on its own metered source
vddt VDDT 0 {vdd}
vddl VDDL 0 {vdd}
vcg VCG 0 1.2
vcgp VCGP 0 0

* clock, rising at 0.1 us + k us
vclk clks 0 pulse(0 {vdd} 99.5n 1n 1n 499n 1u)
rclk clks CLK 100

* controller outputs, 5 ns after a rise, so each acts at the next rise
* data: reads at rises 1 and 2, idle at 3, reads from rise 4 on
vactd actds 0 pwl(0 0 105n 0 105.5n {vdd} 2105n {vdd} 2105.5n 0 3105n 0 3105.5n {vdd})
ractd actds ACTD 2k
vstbd stbds 0 pwl(0 0 105n 0 105.5n {vdd} 2105n {vdd} 2105.5n 0 3105n 0 3105.5n {vdd})
rstbd stbds STBD 2k

* replica: reset at rise 1, held and strobed at 2, '0' read at 3, idle from 4
vactr actrs 0 pwl(0 0 105n 0 105.5n {vdd} 3105n {vdd} 3105.5n 0)
ractr actrs ACTR 2k
vholdr holdrs 0 pwl(0 0 1105n 0 1105.5n {vdd} 2105n {vdd} 2105.5n 0)
rholdr holdrs HOLDR 2k
vstbr stbrs 0 pwl(0 0 1105n 0 1105.5n {vdd} 3105n {vdd} 3105.5n 0)
rstbr stbrs STBR 2k
vwlei wleis 0 pwl(0 0 2105n 0 2105.5n {vdd} 3105n {vdd} 3105.5n 0)
rwlei wleis WLEI 2k
vwlpi wlpis 0 pwl(0 0 105n 0 105.5n {vdd} 2105n {vdd} 2105.5n 0)
rwlpi wlpis WLPI 2k

* trim code 1, static
vtrim0 trimhigh 0 {vdd}
rtrim0 trimhigh TRIM0 2k
rtrim1 0 TRIM1 2k
rtrim2 0 TRIM2 2k
rtrim3 0 TRIM3 2k
rpdm 0 PDM 2k

xtiming CLK ACTD STBD ACTR HOLDR STBR WLEI WLPI PDM TRIM0 TRIM1 TRIM2 TRIM3
+ INITD RPD END INITR RPR ENR WLE WLP TB0 TB1 TB2 TB3 PDB VDDT 0 vicra_timing

* eight data slices and the replica slice
xload0 INITD RPD END TB0 TB1 TB2 TB3 VDDL 0 timing_slice_load
xload1 INITD RPD END TB0 TB1 TB2 TB3 VDDL 0 timing_slice_load
xload2 INITD RPD END TB0 TB1 TB2 TB3 VDDL 0 timing_slice_load
xload3 INITD RPD END TB0 TB1 TB2 TB3 VDDL 0 timing_slice_load
xload4 INITD RPD END TB0 TB1 TB2 TB3 VDDL 0 timing_slice_load
xload5 INITD RPD END TB0 TB1 TB2 TB3 VDDL 0 timing_slice_load
xload6 INITD RPD END TB0 TB1 TB2 TB3 VDDL 0 timing_slice_load
xload7 INITD RPD END TB0 TB1 TB2 TB3 VDDL 0 timing_slice_load
xloadr INITR RPR ENR TB0 TB1 TB2 TB3 VDDL 0 timing_slice_load

* replica column and its select wires
vblr BLR 0 {vdd}
xreplica BLR WLE WLP VCG VCGP 0 vicra_replica
cwle WLE 0 10f
cwlp WLP 0 10f

.control
set num_threads=1
save CLK VDDL INITD RPD END INITR RPR ENR i(vddt)
tran 0.5n 6.06u
let half = mean(v(VDDL))/2

* clock rises 1 to 5
meas tran clk1 when v(CLK)=half rise=2
meas tran clk2 when v(CLK)=half rise=3
meas tran clk3 when v(CLK)=half rise=4
meas tran clk4 when v(CLK)=half rise=5
meas tran clk5 when v(CLK)=half rise=6

* data read at rise 5: pulse 20 to 60 ns, rp up 2 ns or more after init, en down 3 ns before init
meas tran initd_rise when v(INITD)=half rise=1 td=5.09u
meas tran initd_fall when v(INITD)=half fall=1 td=5.09u
meas tran rpd_fall when v(RPD)=half fall=1 td=5.09u
meas tran rpd_rise when v(RPD)=half rise=1 td=5.09u
meas tran end_fall when v(END)=half fall=1 td=5.09u
let initd_width = initd_fall - initd_rise
let rpd_after_initd = rpd_rise - initd_fall
let rpd_fall_after_initd_rise = rpd_fall - initd_rise
let end_ahead_of_initd = initd_rise - end_fall
print initd_width rpd_after_initd rpd_fall_after_initd_rise end_ahead_of_initd

* data channel to idle at rise 3, back at rise 4
meas tran idle_initd_rise when v(INITD)=half rise=1 td=3.09u
meas tran idle_end_fall when v(END)=half fall=1 td=3.09u
let end_ahead_of_idle_initd = idle_initd_rise - idle_end_fall
meas tran wake_initd_min min v(INITD) from=4.095u to=4.118u
meas tran wake_initd_fall when v(INITD)=half fall=1 td=4.09u
meas tran wake_rpd_rise when v(RPD)=half rise=1 td=4.09u
print end_ahead_of_idle_initd wake_initd_min

* replica: reset at rise 1, held at rise 2, '0' read at rise 3, idle at rise 4
meas tran wake_initr_min min v(INITR) from=1.095u to=1.118u
meas tran initr_hold_max max v(INITR) from=2.095u to=2.4u
meas tran rpr_hold_min min v(RPR) from=2.095u to=2.4u
meas tran initr_rise when v(INITR)=half rise=1 td=3.09u
meas tran initr_fall when v(INITR)=half fall=1 td=3.09u
meas tran rpr_rise when v(RPR)=half rise=1 td=3.09u
meas tran enr_fall when v(ENR)=half fall=1 td=3.09u
meas tran idle_initr_rise when v(INITR)=half rise=1 td=4.09u
meas tran idle_enr_fall when v(ENR)=half fall=1 td=4.09u
let initr_width = initr_fall - initr_rise
let rpr_after_initr = rpr_rise - initr_fall
let enr_ahead_of_initr = initr_rise - enr_fall
let enr_ahead_of_idle_initr = idle_initr_rise - idle_enr_fall
print wake_initr_min initr_hold_max rpr_hold_min initr_width rpr_after_initr enr_ahead_of_initr enr_ahead_of_idle_initr

* rp rise after the clock rise, for the word-line setup
compose rises values rpd_rise-clk5 wake_rpd_rise-clk4 rpr_rise-clk3
let rp_rise_min = vecmin(rises)
let rp_rise_max = vecmax(rises)
print rp_rise_min rp_rise_max

* init rise after the clock rise, for the word-line hold that costs no extra charge
compose inits values initd_rise-clk5 idle_initd_rise-clk3
let initd_rise_max = vecmax(inits)
print initd_rise_max

* one read cycle of the data channel with the replica idle
meas tran charge integ i(vddt) from=5.05u to=6.05u
let q_bit = -charge/8
print q_bit
.endc

.end
