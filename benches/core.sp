vicra core: a trip probe, then reads of 01010101 and 10101010 through the drawn core
.include benches/fgcell.spice

* Cost: about 700 devices (400 in the extracted core, 288 in the nine columns and 16
* in the force gates) over about 3,900 accepted time points, some 2.7 million device
* evaluations. The 1 ns step cap sets most of the points; 0.5 ns doubled the points,
* took 50 s at tt instead of 14 s, and moved the sensing time by 0.2 ns and a '1' by
* under 1 mV.

.param per=1u idle=0.5u

* supplies and reference
vdd VDD 0 {vdd}
vcg CG 0 1.2
vcgp CGP 0 0
iref PBIAS 0 20n
vpdb PDB 0 {vdd}

* trim code 8
vtb0 TB0 0 {vdd}
vtb1 TB1 0 {vdd}
vtb2 TB2 0 {vdd}
vtb3 TB3 0 0

* channels in the timing block's order: en falls at the clk rise, init rises 3 ns
* later and rp falls 1.5 ns after it; init falls 42 ns after the rise, rp rises 5 ns
* after that, and en rises at the clk fall. Both channels run the same reads.
vinitd INITD 0 pulse({vdd} 0 {idle+42n} 0.5n 0.5n {per-39n} {per})
vrpd RPD 0 pulse(0 {vdd} {idle+47n} 0.5n 0.5n {per-42.5n} {per})
vend END 0 pulse(0 {vdd} {idle+per/2} 0.5n 0.5n {per/2-0.5n} {per})
vinitr INITR 0 pulse({vdd} 0 {idle+42n} 0.5n 0.5n {per-39n} {per})
vrpr RPR 0 pulse(0 {vdd} {idle+47n} 0.5n 0.5n {per-42.5n} {per})
venr ENR 0 pulse(0 {vdd} {idle+per/2} 0.5n 0.5n {per/2-0.5n} {per})

* word lines, changed while init holds the lines: none in the probe's read, then
* wl0 and wl1
vwl0 WLS0 0 pwl(0 0 1.506u 0 1.5065u {vdd} 2.506u {vdd} 2.5065u 0)
rwl0 WLS0 WL0 200
cwl0 WL0 0 20f
vwl1 WLS1 0 pwl(0 0 2.506u 0 2.5065u {vdd} 3.506u {vdd} 3.5065u 0)
rwl1 WLS1 WL1 200
cwl1 WL1 0 20f

* column of 16 cells with its wire: cell a on wla, cell b on wlb, the rest unselected
* and erased
.subckt column BL WLA WLB CGA CGB CG
xa BL WLA CGA 0 fgcell
xb BL WLB CGB 0 fgcell
x2 BL 0 CG 0 fgcell
x3 BL 0 CG 0 fgcell
x4 BL 0 CG 0 fgcell
x5 BL 0 CG 0 fgcell
x6 BL 0 CG 0 fgcell
x7 BL 0 CG 0 fgcell
x8 BL 0 CG 0 fgcell
x9 BL 0 CG 0 fgcell
x10 BL 0 CG 0 fgcell
x11 BL 0 CG 0 fgcell
x12 BL 0 CG 0 fgcell
x13 BL 0 CG 0 fgcell
x14 BL 0 CG 0 fgcell
x15 BL 0 CG 0 fgcell
cwire BL 0 10f
.ends column

* even slices and the replica read 1 then 0, odd slices 0 then 1
xcol0 BL0 WL0 WL1 CGP CG CG column
xcol1 BL1 WL0 WL1 CG CGP CG column
xcol2 BL2 WL0 WL1 CGP CG CG column
xcol3 BL3 WL0 WL1 CG CGP CG column
xcol4 BL4 WL0 WL1 CGP CG CG column
xcol5 BL5 WL0 WL1 CG CGP CG column
xcol6 BL6 WL0 WL1 CGP CG CG column
xcol7 BL7 WL0 WL1 CG CGP CG column
xcolr BLR WL0 WL1 CGP CG CG column

xcore BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BLR INITD RPD END INITR RPR ENR
+ PBIAS PDB TB0 TB1 TB2 TB3 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 QR VDD 0 vicra_core

* bridge inputs and short wires
cq0 Q0 0 5f
cq1 Q1 0 5f
cq2 Q2 0 5f
cq3 Q3 0 5f
cq4 Q4 0 5f
cq5 Q5 0 5f
cq6 Q6 0 5f
cq7 Q7 0 5f
cqr QR 0 5f

* Trip probe, as in the margin bench: while EN is high in the first read, every data
* line is forced to 0.2 vdd and ramped up to 0.6 vdd, and the level at which its Q
* rises is the trip of its own sensing inverter. The ramp has a corner every 5 ns
* from 0.3 to 0.52 vdd so that the solver takes points along it.
vforce FORCES 0 pwl(0 {0.2*vdd}
+ 1.100u {0.2000*vdd} 1.190u {0.3029*vdd} 1.195u {0.3086*vdd} 1.200u {0.3143*vdd} 1.205u {0.3200*vdd} 1.210u {0.3257*vdd}
+ 1.215u {0.3314*vdd} 1.220u {0.3371*vdd} 1.225u {0.3429*vdd} 1.230u {0.3486*vdd} 1.235u {0.3543*vdd} 1.240u {0.3600*vdd}
+ 1.245u {0.3657*vdd} 1.250u {0.3714*vdd} 1.255u {0.3771*vdd} 1.260u {0.3829*vdd} 1.265u {0.3886*vdd} 1.270u {0.3943*vdd}
+ 1.275u {0.4000*vdd} 1.280u {0.4057*vdd} 1.285u {0.4114*vdd} 1.290u {0.4171*vdd} 1.295u {0.4229*vdd} 1.300u {0.4286*vdd}
+ 1.305u {0.4343*vdd} 1.310u {0.4400*vdd} 1.315u {0.4457*vdd} 1.320u {0.4514*vdd} 1.325u {0.4571*vdd} 1.330u {0.4629*vdd}
+ 1.335u {0.4686*vdd} 1.340u {0.4743*vdd} 1.345u {0.4800*vdd} 1.350u {0.4857*vdd} 1.355u {0.4914*vdd} 1.360u {0.4971*vdd}
+ 1.365u {0.5029*vdd} 1.370u {0.5086*vdd} 1.375u {0.5143*vdd} 1.380u {0.5200*vdd} 1.450u {0.6000*vdd})
rforce FORCES FORCE 1k
vfe FE 0 pwl(0 0 1.05u 0 1.051u {vdd} 1.48u {vdd} 1.481u 0)
vfeb FEB 0 pwl(0 {vdd} 1.05u {vdd} 1.051u 0 1.48u 0 1.481u {vdd})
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

.save v(rpd) v(end) v(bl0) v(bl1) v(bl2) v(bl3) v(bl4) v(bl5) v(bl6) v(bl7) v(blr)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(qr)
.tran 1n 3.54u
.control
set num_threads=1
run
let vmax = maximum(v(rpd))
let half = vmax / 2
let level = 0.35 * vmax

* the latch decides as EN falls after the rise that ends each read
meas tran trp1 when v(rpd)=$&half rise=1 from=1.5u to=1.6u
meas tran trp2 when v(rpd)=$&half rise=1 from=2.5u to=2.6u
meas tran tstrobe1 when v(end)=$&half fall=1 td=2.4u
meas tran tstrobe2 when v(end)=$&half fall=1 td=3.4u

* '0' reads, from rp to the line's last sample above the sensing level, as in the
* slice bench; a line emptied while rp still rises counts as sensed at once
let sense = vector(9)
let sense[8] = 0
foreach i 1 3 5 7
  let above = v(bl$i) gt level
  let last = maximum(time * above * (time gt trp1) * (time lt 2e-6))
  let sense[$i] = last - trp1
end
foreach i 0 2 4 6
  let above = v(bl$i) gt level
  let last = maximum(time * above * (time gt trp2) * (time lt 3e-6))
  let sense[$i] = last - trp2
end
let t_sense_ns = 1e9 * maximum(sense)

* '1' reads at the decision, against each slice's trip from the probe
let margin = vector(8)
foreach i 0 1 2 3 4 5 6 7
  meas tran trip$i find v(bl$i) when v(q$i)=$&half rise=1 td=1.09u
end
foreach i 0 2 4 6
  meas tran one$i find v(bl$i) at=$&tstrobe1
  let margin[$i] = one$i - trip$i
end
foreach i 1 3 5 7
  meas tran one$i find v(bl$i) at=$&tstrobe2
  let margin[$i] = one$i - trip$i
end
let one_margin_mv = 1000 * minimum(margin)

* q after each strobe: 01010101 and 10101010 on the data slices, 1 and 0 on the replica
let read_errors = 0
foreach i 0 2 4 6
  meas tran qa$i find v(q$i) at=2.53u
  meas tran qb$i find v(q$i) at=3.53u
  let read_errors = read_errors + (qa$i lt half) + (qb$i gt half)
end
foreach i 1 3 5 7
  meas tran qa$i find v(q$i) at=2.53u
  meas tran qb$i find v(q$i) at=3.53u
  let read_errors = read_errors + (qa$i gt half) + (qb$i lt half)
end
meas tran qra find v(qr) at=2.53u
meas tran qrb find v(qr) at=3.53u
let read_errors = read_errors + (qra lt half) + (qrb gt half)

echo "t_sense_ns = $&t_sense_ns"
echo "one_margin_mv = $&one_margin_mv"
echo "read_errors = $&read_errors"
rusage time
.endc
.end
