slice read at 1 mhz, typical corner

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

.include ../../cells/vicra_rp.spice
.include ../../cells/vicra_dac.spice
.include ../../cells/vicra_bias.spice
.include ../../cells/vicra_keeper.spice
.include ../../cells/vicra_out.spice
.include ../../cells/vicra_sa.spice
.include ../../benches/fgcell.spice

.param per=1u vcg=1.2 vcgp=0

* supplies, the slice alone on vdd
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vcg cg 0 {vcg}
vcgp cgp 0 {vcgp}

* bias with the bench reference
xbias pbias vddb vddb vicra_bias
iref pbias 0 20n
cref pbias vddb 1p

* trim code 1
vtb0 tbs0 0 0
rtb0 tbs0 tb0 1k
vtb1 tbs1 0 {vdd}
rtb1 tbs1 tb1 1k
vtb2 tbs2 0 {vdd}
rtb2 tbs2 tb2 1k
vtb3 tbs3 0 {vdd}
rtb3 tbs3 tb3 1k

* read cycle
* en falls at the cycle start, 2 ns ahead of init, as the clock rise orders them
vinit inits 0 pulse(0 {vdd} 2n 0.5n 0.5n 40n {per})
rinit inits init 1k
cinit init 0 20f
vrpi rpis 0 pulse({vdd} 0 3n 0.5n 0.5n 44n {per})
rrpi rpis rpi 1k
crpi rpi 0 20f
ven ens 0 pulse(0 {vdd} {per/2} 0.5n 0.5n {per/2-1n} {per})
ren ens en 1k
cen en 0 20f

* word lines for the pattern 1 1 0 1 0 0, changed during init
vwl0 wl0s 0 pwl(0 {vdd} 2.005u {vdd} 2.0055u 0 3.005u 0 3.0055u {vdd} 4.005u {vdd} 4.0055u 0)
rwl0 wl0s wl0 1k
cwl0 wl0 0 20f
vwl1 wl1s 0 pwl(0 0 2.005u 0 2.0055u {vdd} 3.005u {vdd} 3.0055u 0 4.005u 0 4.0055u {vdd})
rwl1 wl1s wl1 1k
cwl1 wl1 0 20f

* column, cell 0 programmed and cell 1 erased
xc0 bl wl0 cgp 0 fgcell
xc1 bl wl1 cg 0 fgcell
xc2 bl 0 cg 0 fgcell
xc3 bl 0 cg 0 fgcell
xc4 bl 0 cg 0 fgcell
xc5 bl 0 cg 0 fgcell
xc6 bl 0 cg 0 fgcell
xc7 bl 0 cg 0 fgcell
xc8 bl 0 cg 0 fgcell
xc9 bl 0 cg 0 fgcell
xc10 bl 0 cg 0 fgcell
xc11 bl 0 cg 0 fgcell
xc12 bl 0 cg 0 fgcell
xc13 bl 0 cg 0 fgcell
xc14 bl 0 cg 0 fgcell
xc15 bl 0 cg 0 fgcell

* bit-line wire load, 50 um
cbl bl 0 10f

xsa bl rpi init en pbias tb0 tb1 tb2 tb3 q vdd 0 vicra_sa

* bridge input and short wire
cq q 0 5f

.control
set num_threads=1
save v(vdd) v(bl) v(q) v(xsa.xrp.rp) i(vdd)
tran 0.2n 6.06u

let supply = maximum(v(vdd))
let half = supply/2
let level = 0.35*supply

* start level and strobe level of a '1'
meas tran bl_start find v(bl) at=77n
meas tran bl_strobe find v(bl) at=1.5u
let v_start_ratio = bl_start/supply

* sensing time of a '0', from rp to the line's last sample above the level;
* a line that the cell discharges while rp still rises is sensed at once
meas tran t_rp when v(xsa.xrp.rp)=$&half rise=1 from=4.04u to=4.1u
meas tran bl_zero_peak max v(bl) from=4.047u to=4.5u
let above = v(bl) gt level
let last = maximum(time * above * (time gt t_rp) * (time lt 4.5e-6))
let sense = vector(2)
let sense[0] = last - t_rp
let sense[1] = 0
let t_sense_ns = 1e9 * maximum(sense)

* undershoot
meas tran bl_min min v(bl) from=0 to=6.06u

* current of a '0' read after a '0'
meas tran i_avg avg i(vdd) from=5u to=6u
let i_read0_ua = -i_avg*1e6

* q just after each strobe ends, expected 1 1 0 1 0 0
meas tran q0 find v(q) at=1.03u
meas tran q1 find v(q) at=2.03u
meas tran q2 find v(q) at=3.03u
meas tran q3 find v(q) at=4.03u
meas tran q4 find v(q) at=5.03u
meas tran q5 find v(q) at=6.03u
let read_errors = (q0 lt half) + (q1 lt half) + (q2 gt half) + (q3 lt half) + (q4 gt half) + (q5 gt half)

print bl_zero_peak v_start_ratio bl_strobe t_sense_ns bl_min i_read0_ua read_errors
.endc

.end
