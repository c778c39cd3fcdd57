bias power-up: pbias settling under the dac units of nine slices at tt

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

.include ../../cells/vicra_bias.spice
.include ../../cells/vicra_dac.spice

.param iref=20n

* supply and reference ramp together, as in the macro benches
vsupply VDD 0 pwl(0 0 0.5u {vdd})
iref PBIAS 0 pwl(0 0 0.5u {iref})
cwire PBIAS 0 30f

xbias PBIAS VDD VDD vicra_bias

* eight data slices with their switches off as in reset, and the replica slice at code 1
xdac0 LIM0 PBIAS VDD VDD VDD VDD VDD vicra_dac
xdac1 LIM1 PBIAS VDD VDD VDD VDD VDD vicra_dac
xdac2 LIM2 PBIAS VDD VDD VDD VDD VDD vicra_dac
xdac3 LIM3 PBIAS VDD VDD VDD VDD VDD vicra_dac
xdac4 LIM4 PBIAS VDD VDD VDD VDD VDD vicra_dac
xdac5 LIM5 PBIAS VDD VDD VDD VDD VDD vicra_dac
xdac6 LIM6 PBIAS VDD VDD VDD VDD VDD vicra_dac
xdac7 LIM7 PBIAS VDD VDD VDD VDD VDD vicra_dac
clim0 LIM0 0 5f
clim1 LIM1 0 5f
clim2 LIM2 0 5f
clim3 LIM3 0 5f
clim4 LIM4 0 5f
clim5 LIM5 0 5f
clim6 LIM6 0 5f
clim7 LIM7 0 5f

* the replica unit reads into a held limit node
xdacr LIMR PBIAS 0 VDD VDD VDD VDD vicra_dac
vlimr LIMR 0 {vdd/2}

.control
set num_threads=1
save VDD PBIAS i(vlimr)
tran 20n 200u
let unit = abs(i(vlimr))
meas tran unit_final avg unit from=190u to=200u
let error = abs(unit/unit_final - 1)
meas tran settle_1pct when error=0.01 cross=last
meas tran settle_5pct when error=0.05 cross=last
let settle_1pct_us = (settle_1pct - 0.5u)*1e6
let settle_5pct_us = (settle_5pct - 0.5u)*1e6
let unit_na = unit_final*1e9
meas tran pbias_final avg v(PBIAS) from=190u to=200u
meas tran vdd_final avg v(VDD) from=190u to=200u
let pbias_below_vdd = vdd_final - pbias_final
print unit_na pbias_below_vdd settle_5pct_us settle_1pct_us
.endc

.end
