vicra margin: '1' level at the strobe against the sensing inverter's own trip

.include benches/macro.spice

* clock, reset, and one read of the FF row requested at rise 17, after calibration ends at rise 15
vclk clks 0 pulse(0 {vdd} 1u 1n 1n 499n 1u)
rclk clks CLK 100
vrstn rstns 0 pwl(0 0 2.5u 0 2.501u {vdd})
rrstn rstns RST_N 1k
vrd rds 0 pwl(0 0 16.005u 0 16.006u {vdd} 17.005u {vdd} 17.006u 0)
rrd rds RD 1k
vwl2 wls2 0 pwl(0 0 18.006u 0 18.007u {vdd} 19.005u {vdd} 19.006u 0)
rwl2 wls2 WL2 200
vwloff WLOFF 0 0
rwl0 WLOFF WL0 200
rwl1 WLOFF WL1 200
rwl3 WLOFF WL3 200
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

* Bench probe for the trip: once the '1' has been taken at the strobe, each bit
* line is forced to 0.2 vdd and ramped up to 0.6 vdd while EN is still high, and
* the level at which the slice's output Q rises is the trip of its own sensing
* inverter. The delay of the inverter and INV2 makes the rising ramp read the
* trip high, so the margin errs low.
vforce FORCES 0 pwl(0 {0.2*vdd} 18.6u {0.2*vdd} 18.95u {0.6*vdd})
rforce FORCES FORCE 1k
vfe FE 0 pwl(0 0 18.55u 0 18.551u {vdd} 18.98u {vdd} 18.981u 0)
vfeb FEB 0 pwl(0 {vdd} 18.55u {vdd} 18.551u 0 18.98u 0 18.981u {vdd})
xfn0 FORCE FE BL0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfp0 FORCE FEB BL0 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfn1 FORCE FE BL1 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfp1 FORCE FEB BL1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfn2 FORCE FE BL2 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfp2 FORCE FEB BL2 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfn3 FORCE FE BL3 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfp3 FORCE FEB BL3 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfn4 FORCE FE BL4 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfp4 FORCE FEB BL4 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfn5 FORCE FE BL5 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfp5 FORCE FEB BL5 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfn6 FORCE FE BL6 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfp6 FORCE FEB BL6 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfn7 FORCE FE BL7 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfp7 FORCE FEB BL7 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.save v(vdd) v(xbyte.end) v(bl0) v(q0) v(bl1) v(q1) v(bl2) v(q2) v(bl3) v(q3) v(bl4) v(q4) v(bl5) v(q5) v(bl6) v(q6) v(bl7) v(q7)
* 50 ns caps the step in quiet stretches only, where a 10 ns cap doubled the
* run time and moved no figure; edges and breakpoints set their own steps
.tran 50n 19.05u
.control
set num_threads=1
run
let half = v(vdd)[length(v(vdd)) - 1] / 2
meas tran tstrobe when v(xbyte.end)=$&half rise=1 td=18.2u
meas tran one0 find v(bl0) at=$&tstrobe
meas tran trip0 find v(bl0) when v(q0)=$&half rise=1 td=18.6u
meas tran one1 find v(bl1) at=$&tstrobe
meas tran trip1 find v(bl1) when v(q1)=$&half rise=1 td=18.6u
meas tran one2 find v(bl2) at=$&tstrobe
meas tran trip2 find v(bl2) when v(q2)=$&half rise=1 td=18.6u
meas tran one3 find v(bl3) at=$&tstrobe
meas tran trip3 find v(bl3) when v(q3)=$&half rise=1 td=18.6u
meas tran one4 find v(bl4) at=$&tstrobe
meas tran trip4 find v(bl4) when v(q4)=$&half rise=1 td=18.6u
meas tran one5 find v(bl5) at=$&tstrobe
meas tran trip5 find v(bl5) when v(q5)=$&half rise=1 td=18.6u
meas tran one6 find v(bl6) at=$&tstrobe
meas tran trip6 find v(bl6) when v(q6)=$&half rise=1 td=18.6u
meas tran one7 find v(bl7) at=$&tstrobe
meas tran trip7 find v(bl7) when v(q7)=$&half rise=1 td=18.6u
* a strobe later than the first read means that read was refused
if tstrobe < 18.9e-6
  let margin = vector(8)
  let margin[0] = one0 - trip0
  let margin[1] = one1 - trip1
  let margin[2] = one2 - trip2
  let margin[3] = one3 - trip3
  let margin[4] = one4 - trip4
  let margin[5] = one5 - trip5
  let margin[6] = one6 - trip6
  let margin[7] = one7 - trip7
  let margin_mv = 1000 * minimum(margin)
  echo "margin_mv = $&margin_mv"
else
  echo "margin: the first read was not strobed"
end
rusage time
.endc
.end
