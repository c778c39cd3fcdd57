vicra margin: '1' level at the strobe against the sensing inverter's own trip

.include benches/macro.spice

* clock, reset, and two reads requested at rises 16 and 17, after calibration ends
* at rise 15: the probe's read in the cycle from rise 17, then the FF row
vclk clks 0 pulse(0 {vdd} 1u 1n 1n 499n 1u)
rclk clks CLK 100
vrstn rstns 0 pwl(0 0 2.5u 0 2.501u {vdd})
rrstn rstns RST_N 1k
* modes: 1 MHz, awake, no recalibration
rrate0 0 RATE0 1k
rrate1 0 RATE1 1k
rpd 0 PD 1k
rcal 0 CAL 1k
vrd rds 0 pwl(0 0 15.005u 0 15.006u {vdd} 17.005u {vdd} 17.006u 0)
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

* Bench probe for the trip: in the read before the one that takes the '1', each
* bit line is forced to 0.2 vdd and ramped up to 0.6 vdd while EN is high, and
* the level at which the slice's output Q rises is the trip of its own sensing
* inverter. The delay of the inverter and INV2 makes the rising ramp read the
* trip high, so the margin errs low. The ramp has a corner every 5 ns from 0.3
* to 0.52 vdd, because the Q edge is otherwise timed only to the solver's steps,
* 30 to 50 ns apart there, which moves the trip by up to 45 mV.
vforce FORCES 0 pwl(0 {0.2*vdd}
+ 17.600u {0.2000*vdd} 17.690u {0.3029*vdd} 17.695u {0.3086*vdd} 17.700u {0.3143*vdd} 17.705u {0.3200*vdd} 17.710u {0.3257*vdd}
+ 17.715u {0.3314*vdd} 17.720u {0.3371*vdd} 17.725u {0.3429*vdd} 17.730u {0.3486*vdd} 17.735u {0.3543*vdd} 17.740u {0.3600*vdd}
+ 17.745u {0.3657*vdd} 17.750u {0.3714*vdd} 17.755u {0.3771*vdd} 17.760u {0.3829*vdd} 17.765u {0.3886*vdd} 17.770u {0.3943*vdd}
+ 17.775u {0.4000*vdd} 17.780u {0.4057*vdd} 17.785u {0.4114*vdd} 17.790u {0.4171*vdd} 17.795u {0.4229*vdd} 17.800u {0.4286*vdd}
+ 17.805u {0.4343*vdd} 17.810u {0.4400*vdd} 17.815u {0.4457*vdd} 17.820u {0.4514*vdd} 17.825u {0.4571*vdd} 17.830u {0.4629*vdd}
+ 17.835u {0.4686*vdd} 17.840u {0.4743*vdd} 17.845u {0.4800*vdd} 17.850u {0.4857*vdd} 17.855u {0.4914*vdd} 17.860u {0.4971*vdd}
+ 17.865u {0.5029*vdd} 17.870u {0.5086*vdd} 17.875u {0.5143*vdd} 17.880u {0.5200*vdd} 17.950u {0.6000*vdd})
rforce FORCES FORCE 1k
vfe FE 0 pwl(0 0 17.55u 0 17.551u {vdd} 17.98u {vdd} 17.981u 0)
vfeb FEB 0 pwl(0 {vdd} 17.55u {vdd} 17.551u 0 17.98u 0 17.981u {vdd})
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

.save v(vdd) v(xbyte.xmacro.end) v(bl0) v(q0) v(bl1) v(q1) v(bl2) v(q2) v(bl3) v(q3) v(bl4) v(q4) v(bl5) v(q5) v(bl6) v(q6) v(bl7) v(q7)
* 50 ns caps the step in quiet stretches only, where a 10 ns cap doubled the
* run time and moved no figure; edges and breakpoints set their own steps
.tran 50n 19.05u
* Gear at the trtol of 1 that d_cosim sets reads within 1 mV of a tight trapezoidal
* run at ss_cold and fs_hot. Trapezoidal at trtol 7 rang on the bit lines and RPD,
* and gear at trtol 2 or 7 left a '1' up to 5.8 mV low after RP's rise.
.option method=gear
.control
set num_threads=1
run
let half = v(vdd)[length(v(vdd)) - 1] / 2
* the latch decides as EN falls after the rise that ends the read
meas tran tprobe when v(xbyte.xmacro.end)=$&half rise=1 td=17.2u
meas tran tstrobe when v(xbyte.xmacro.end)=$&half fall=1 td=18.9u
meas tran one0 find v(bl0) at=$&tstrobe
meas tran trip0 find v(bl0) when v(q0)=$&half rise=1 td=17.6u
meas tran one1 find v(bl1) at=$&tstrobe
meas tran trip1 find v(bl1) when v(q1)=$&half rise=1 td=17.6u
meas tran one2 find v(bl2) at=$&tstrobe
meas tran trip2 find v(bl2) when v(q2)=$&half rise=1 td=17.6u
meas tran one3 find v(bl3) at=$&tstrobe
meas tran trip3 find v(bl3) when v(q3)=$&half rise=1 td=17.6u
meas tran one4 find v(bl4) at=$&tstrobe
meas tran trip4 find v(bl4) when v(q4)=$&half rise=1 td=17.6u
meas tran one5 find v(bl5) at=$&tstrobe
meas tran trip5 find v(bl5) when v(q5)=$&half rise=1 td=17.6u
meas tran one6 find v(bl6) at=$&tstrobe
meas tran trip6 find v(bl6) when v(q6)=$&half rise=1 td=17.6u
meas tran one7 find v(bl7) at=$&tstrobe
meas tran trip7 find v(bl7) when v(q7)=$&half rise=1 td=17.6u
* the probe's EN must rise in the cycle from rise 17, or its read was refused,
* and the read's EN must fall just after rise 19
if (tprobe lt 17.6e-6) and (tstrobe lt 19.05e-6)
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
  let strobe_ns = 1e9 * (tstrobe - 19e-6)
  echo "margin_mv = $&margin_mv"
  echo "strobe_after_rise_ns = $&strobe_ns"
else
  echo "margin: the probe's read or the read of the '1' was not strobed"
end
rusage time
.endc
.end
