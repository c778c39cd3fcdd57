vicra timing: the timing block alone, loaded with eight data slices and the replica slice

.include benches/timing_load.spice
.include cells/vicra_replica.spice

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

* data channel, pulses at rises 1, 2, 4 and 5
meas tran initd1_fall when v(INITD)=half fall=1 td=1.09u
meas tran rpd1_rise when v(RPD)=half rise=1 td=1.09u
meas tran end2_fall when v(END)=half fall=1 td=2.09u
meas tran initd2_rise when v(INITD)=half rise=1 td=2.09u
meas tran initd2_fall when v(INITD)=half fall=1 td=2.09u
meas tran rpd2_rise when v(RPD)=half rise=1 td=2.09u
meas tran end3_fall when v(END)=half fall=1 td=3.09u
meas tran initd3_rise when v(INITD)=half rise=1 td=3.09u
meas tran initd4_fall when v(INITD)=half fall=1 td=4.09u
meas tran rpd4_rise when v(RPD)=half rise=1 td=4.09u
meas tran end5_fall when v(END)=half fall=1 td=5.09u
meas tran initd5_rise when v(INITD)=half rise=1 td=5.09u
meas tran initd5_fall when v(INITD)=half fall=1 td=5.09u
meas tran rpd5_rise when v(RPD)=half rise=1 td=5.09u

* replica channel, pulses at rises 1 and 3
meas tran initr1_fall when v(INITR)=half fall=1 td=1.09u
meas tran rpr1_rise when v(RPR)=half rise=1 td=1.09u
meas tran enr3_fall when v(ENR)=half fall=1 td=3.09u
meas tran initr3_rise when v(INITR)=half rise=1 td=3.09u
meas tran initr3_fall when v(INITR)=half fall=1 td=3.09u
meas tran rpr3_rise when v(RPR)=half rise=1 td=3.09u
meas tran enr4_fall when v(ENR)=half fall=1 td=4.09u
meas tran initr4_rise when v(INITR)=half rise=1 td=4.09u

* reads at rises 2 and 5, channel to idle at rise 3, replica reads at 3 and idles at 4
let gap_data_read = initd2_rise - end2_fall
let gap_data_read_late = initd5_rise - end5_fall
let gap_data_idle = initd3_rise - end3_fall
let gap_replica_read = initr3_rise - enr3_fall
let gap_replica_idle = initr4_rise - enr4_fall
compose gaps values gap_data_read gap_data_read_late gap_data_idle gap_replica_read gap_replica_idle
let en_init_gap_ns = vecmin(gaps)*1e9
print en_init_gap_ns

let init_width_ns = (initd5_fall - initd5_rise)*1e9
let init_width_replica_ns = (initr3_fall - initr3_rise)*1e9
print init_width_ns init_width_replica_ns

compose after values rpd1_rise-initd1_fall rpd2_rise-initd2_fall rpd4_rise-initd4_fall rpd5_rise-initd5_fall rpr1_rise-initr1_fall rpr3_rise-initr3_fall
let rp_after_init_ns = vecmin(after)*1e9
print rp_after_init_ns

* word-line setup runs to the earliest rp rise, over both channels
compose rises values rpd1_rise-clk1 rpd2_rise-clk2 rpd4_rise-clk4 rpd5_rise-clk5 rpr1_rise-clk1 rpr3_rise-clk3
let rp_rise_min_ns = vecmin(rises)*1e9
let rp_rise_max_ns = vecmax(rises)*1e9
print rp_rise_min_ns rp_rise_max_ns

* a word line held until INIT rises costs no extra charge
compose inits values initd2_rise-clk2 initd3_rise-clk3 initd5_rise-clk5
let init_rise_max_ns = vecmax(inits)*1e9
print init_rise_max_ns

* EN's rise after a strobed CLK fall, data falls 1, 2, 4 and 5, replica 2 and 3
meas tran clkf1 when v(CLK)=half fall=1 td=1.5u
meas tran clkf2 when v(CLK)=half fall=1 td=2.5u
meas tran clkf3 when v(CLK)=half fall=1 td=3.5u
meas tran clkf4 when v(CLK)=half fall=1 td=4.5u
meas tran clkf5 when v(CLK)=half fall=1 td=5.5u
meas tran end1_rise when v(END)=half rise=1 td=1.5u
meas tran end2_rise when v(END)=half rise=1 td=2.5u
meas tran end4_rise when v(END)=half rise=1 td=4.5u
meas tran end5_rise when v(END)=half rise=1 td=5.5u
meas tran enr2_rise when v(ENR)=half rise=1 td=2.5u
meas tran enr3_rise when v(ENR)=half rise=1 td=3.5u
compose enrises values end1_rise-clkf1 end2_rise-clkf2 end4_rise-clkf4 end5_rise-clkf5 enr2_rise-clkf2 enr3_rise-clkf3
let en_rise_min_ns = vecmin(enrises)*1e9
let en_rise_max_ns = vecmax(enrises)*1e9
print en_rise_min_ns en_rise_max_ns

* one read cycle of the data channel with the replica idle
meas tran charge integ i(vddt) from=5.05u to=6.05u
let q_bit_fc = -charge/8*1e15
print q_bit_fc

* kicks of INIT's edges on the read-pulse lines, beyond either rail
let vdd_level = mean(v(VDDL))
let rpd_over_mv = (vecmax(v(RPD)) - vdd_level)*1e3
let rpd_under_mv = -vecmin(v(RPD))*1e3
let rpr_over_mv = (vecmax(v(RPR)) - vdd_level)*1e3
let rpr_under_mv = -vecmin(v(RPR))*1e3
compose kicks values rpd_over_mv rpd_under_mv rpr_over_mv rpr_under_mv
let rp_kick_mv = vecmax(kicks)
print rpd_over_mv rpd_under_mv rpr_over_mv rpr_under_mv rp_kick_mv
rusage time
.endc

.end
