vicra pd: calibration at 1 MHz, power-down with IREF stopped, then A5 5A FF 00 at 125 kHz at once

.include benches/macro.spice

* schedule
* PD rises after the calibration's last rise (15), and the clock gives rises 16 and 17 and stops
* low. IREF stops and restarts while the clock is stopped. The clock comes back at 125 kHz, PD
* falls and RD rises after its first rise, and four reads are requested at the next four. The
* rise that ends the last read is followed by a fall 0.5 us later, where DOUT takes it, and the
* clock then stays low until PBIAS has settled.
* The current window starts 82 us after IREF stops. Lifting PBIAS couples the floating DAC drains
* and LIM about 0.2 V above VDD, and the supply current reaches its floor only as they relax.
.param tslow=8u
.param tpd=15.005u
.param tiref_off=18u
.param tfrom=100u tto=150u
.param tiref_on=150u
.param twake=151u
.param tstop=311u

vclkfast clks clkm pulse(0 {vdd} 999.5n 1n 1n 499n 1u 17)
vclkslow clkm clkn pulse(0 {vdd} {twake-0.5n} 1n 1n {tslow/2-1n} {tslow} 6)
vclklast clkn 0 pulse(0 {vdd} {twake+6*tslow-0.5n} 1n 1n 499n 1 1)
rclk clks CLK 100

vrstn rstns 0 pwl(0 0 2500n 0 2501n {vdd})
rrstn rstns RST_N 1k

* modes: calibration at 1 MHz, the 125 kHz rate set while powered down
vpd pds 0 pwl(0 0 {tpd} 0 {tpd+1n} {vdd} {twake+5n} {vdd} {twake+6n} 0)
rpd pds PD 1k
vrate1 rate1s 0 pwl(0 0 {tiref_off} 0 {tiref_off+1n} {vdd})
rrate1 rate1s RATE1 1k
rrate0 0 RATE0 1k
rcal 0 CAL 1k

vrd rds 0 pwl(0 0 {twake+5n} 0 {twake+6n} {vdd} {twake+4*tslow+5n} {vdd} {twake+4*tslow+6n} 0)
rrd rds RD 1k

* each row is selected from 6 ns after the rise that starts its read until 5 ns after the one that ends it
vwl0 wls0 0 pwl(0 0 {twake+2*tslow+6n} 0 {twake+2*tslow+7n} {vdd} {twake+3*tslow+5n} {vdd} {twake+3*tslow+6n} 0)
rwl0 wls0 WL0 200
vwl1 wls1 0 pwl(0 0 {twake+3*tslow+6n} 0 {twake+3*tslow+7n} {vdd} {twake+4*tslow+5n} {vdd} {twake+4*tslow+6n} 0)
rwl1 wls1 WL1 200
vwl2 wls2 0 pwl(0 0 {twake+4*tslow+6n} 0 {twake+4*tslow+7n} {vdd} {twake+5*tslow+5n} {vdd} {twake+5*tslow+6n} 0)
rwl2 wls2 WL2 200
vwl3 wls3 0 pwl(0 0 {twake+5*tslow+6n} 0 {twake+5*tslow+7n} {vdd} {twake+6*tslow+5n} {vdd} {twake+6*tslow+6n} 0)
rwl3 wls3 WL3 200
rwl4 WLOFF WL4 200
rwl5 WLOFF WL5 200
rwl6 WLOFF WL6 200
rwl7 WLOFF WL7 200
rwl8 WLOFF WL8 200
rwl9 WLOFF WL9 200
rwl10 WLOFF WL10 200
rwl11 WLOFF WL11 200
rwl12 WLOFF WL12 200
rwl13 WLOFF WL13 200
rwl14 WLOFF WL14 200
rwl15 WLOFF WL15 200
vwloff WLOFF 0 0

* IREF stopped
* macro.spice keeps its 20 nA source, so this one returns the same current to the pin,
* which then carries none.
ireturn 0 IREF pwl(0 0 {tiref_off} 0 {tiref_off+100n} 20n {tiref_on} 20n {tiref_on+100n} 0)

* a DAC unit's current at PBIAS, through a buffer so that the probe adds no load
eprobe PCOPY 0 IREF 0 1
xprobe PROBED PCOPY VPROBE VPROBE sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vprobe VPROBE 0 {vdd}
vprobed PROBED 0 {0.7*vdd}

* charge meter on the supply, integrated by the simulator itself
fcharge 0 QSUPPLY vsupply 1
ccharge QSUPPLY 0 1
rcharge QSUPPLY 0 1e15
.ic v(QSUPPLY)=0

* the current window's ends carried into the table as node voltages
vtfrom TFROM 0 {tfrom}
vtto TTO 0 {tto}

.save v(vdd) v(clk) v(pd) v(pdm) v(rd) v(cal_done) v(cal_fail) v(iref) i(vprobed) v(qsupply)
+ v(tfrom) v(tto) v(xbyte.xmacro.rpd) v(xbyte.xmacro.end)
+ v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(bl0) v(bl1) v(bl2) v(bl3) v(bl4) v(bl5) v(bl6) v(bl7)
* 50 ns caps the step in quiet stretches, as in the byte bench. A 500 ns cap saved only 17 s
* at tt and moved the lowest '1' at the decision by 12 mV.
.tran 50n {tstop}
.options method=gear
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata pd.txt v(vdd) v(clk) v(pd) v(pdm) v(rd) v(cal_done) v(cal_fail) v(iref) i(vprobed) v(qsupply)
+ v(tfrom) v(tto) v(xbyte.xmacro.rpd) v(xbyte.xmacro.end)
+ v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(bl0) v(bl1) v(bl2) v(bl3) v(bl4) v(bl5) v(bl6) v(bl7)
rusage time
.endc
.end
