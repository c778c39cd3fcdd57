vicra current: calibration, then 00 read back to back at the period tread
.param tread=1u
.include benches/current_stim.spice

.include benches/macro.spice

* charge meter on the supply, integrated by the simulator itself
fcharge 0 QSUPPLY vsupply 1
ccharge QSUPPLY 0 1
rcharge QSUPPLY 0 1e15
* the static current at the operating point would put megavolts on the meter
.ic v(QSUPPLY)=0

.save v(vdd) v(qsupply) v(tfrom) v(tto)
* 50 ns caps the step in quiet stretches only, where a 10 ns cap doubled the
* run time and moved no figure; edges and breakpoints set their own steps
.tran 50n {tstop}

* the window's ends carried into the control section as node voltages
vtfrom TFROM 0 {tfrom}
vtto TTO 0 {tto}

* gear reads within 0.07% of a run at reltol 1e-4 at fs_hot, trapezoidal 0.26% high
.options method=gear
.control
set num_threads=1
run
let from = v(tfrom)[0]
let to = v(tto)[0]
meas tran qfrom find v(qsupply) at=$&from
meas tran qto find v(qsupply) at=$&to
let i_bit_ua = (qfrom - qto) / (to - from) / 8 * 1e6
echo "i_bit_ua = $&i_bit_ua"
rusage time
.endc
.end
