.include ../../cells/vicra_bias.spice
.include ../../cells/vicra_dac.spice

* the bias unit as it was before the pull-up
.subckt bias_bare PBIAS VDD
XB1 PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bias_bare

vsupply VDD 0 {vdd}

* pull-up off, against the bare unit
iref_off PBIASA 0 20n
xbias_off PBIASA VDD VDD vicra_bias
xunit_off UNITA PBIASA VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vunit_off UNITA 0 {vdd/2}

iref_bare PBIASB 0 20n
xbias_bare PBIASB VDD bias_bare
xunit_bare UNITB PBIASB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vunit_bare UNITB 0 {vdd/2}

* pull-up's own off current at the bare unit's pbias
epbias PBIASC 0 PBIASB 0 1
xleak PBIASC VDD LEAKS LEAKS sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vleak VDD LEAKS 0

* pull-up switched on under nine slices of dac units
vpdb PDB 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
iref_on PBIASD 0 20n
xbias_on PBIASD PDB VDD vicra_bias
xdac0 LIM0 PBIASD VDD VDD VDD VDD VDD vicra_dac
xdac1 LIM1 PBIASD VDD VDD VDD VDD VDD vicra_dac
xdac2 LIM2 PBIASD VDD VDD VDD VDD VDD vicra_dac
xdac3 LIM3 PBIASD VDD VDD VDD VDD VDD vicra_dac
xdac4 LIM4 PBIASD VDD VDD VDD VDD VDD vicra_dac
xdac5 LIM5 PBIASD VDD VDD VDD VDD VDD vicra_dac
xdac6 LIM6 PBIASD VDD VDD VDD VDD VDD vicra_dac
xdac7 LIM7 PBIASD VDD VDD VDD VDD VDD vicra_dac
xdacr LIMR PBIASD 0 VDD VDD VDD VDD vicra_dac
vlimr LIMR 0 {vdd/2}
cwire PBIASD 0 30f

* The default gmin across every junction adds about 1 pA to PBIAS, more than the pull-up
* leaks, so it is cut for the comparison.
.options abstol=1e-16 gmin=1e-18
.control
set num_threads=1
op
let unit_off_na = i(vunit_off)*1e9
let unit_bare_na = i(vunit_bare)*1e9
let unit_shift_ppm = (unit_off_na/unit_bare_na - 1)*1e6
let pullup_leak_pa = i(vleak)*1e12
let pbias_below_vdd = v(VDD) - v(PBIASB)
print unit_off_na unit_bare_na unit_shift_ppm pullup_leak_pa pbias_below_vdd

save VDD PBIASD i(vlimr)
tran 1n 5u
let share = abs(i(vlimr)/i(vlimr)[0])
let below = v(VDD) - v(PBIASD)
meas tran lift_10mv when below=0.01 fall=1
meas tran unit_1pct when share=0.01 fall=1
let lift_10mv_ns = (lift_10mv - 1u)*1e9
let unit_1pct_ns = (unit_1pct - 1u)*1e9
print lift_10mv_ns unit_1pct_ns
.endc
