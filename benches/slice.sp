vicra slice: idle, then a '1' and a '0' read twice through one slice and its column
.include cells/vicra_bias.spice
.include benches/fgcell.spice

.param per=1u idle=0.5u

* supplies, the slice alone on vdd
vdd VDD 0 {vdd}
vddb VDDB 0 {vdd}
vcg CG 0 1.2
vcgp CGP 0 0

* reference mirror, as in the byte, with the wire of nine slices
xbias PBIAS VDDB VDDB vicra_bias
iref PBIAS 0 20n
cpbias PBIAS 0 30f

* trim code 1 from the controller's drivers
vtb0 TBS0 0 0
rtb0 TBS0 TB0 2k
vtb1 TBS1 0 {vdd}
rtb1 TBS1 TB1 2k
vtb2 TBS2 0 {vdd}
rtb2 TBS2 TB2 2k
vtb3 TBS3 0 {vdd}
rtb3 TBS3 TB3 2k
ctb0 TB0 0 30f
ctb1 TB1 0 30f
ctb2 TB2 0 30f
ctb3 TB3 0 30f

* the channel idles until the first read, then reads in the order of the timing
* block: en falls, init rises, rp falls
vinit INITS 0 pulse({vdd} 0 {idle+42n} 0.5n 0.5n {per-41n} {per})
rinit INITS INIT 1k
cinit INIT 0 30f
vrpi RPIS 0 pulse(0 {vdd} {idle+47n} 0.5n 0.5n {per-44.5n} {per})
rrpi RPIS RPI 1k
crpi RPI 0 30f
ven ENS 0 pulse(0 {vdd} {idle+per/2} 0.5n 0.5n {per/2-1n} {per})
ren ENS EN 1k
cen EN 0 30f

* word lines, changed while init holds the line: 1 0 1 0
vwl0 WLS0 0 pwl(0 {vdd} 1.505u {vdd} 1.5055u 0 2.505u 0 2.5055u {vdd} 3.505u {vdd} 3.5055u 0)
rwl0 WLS0 WL0 200
cwl0 WL0 0 20f
vwl1 WLS1 0 pwl(0 0 1.505u 0 1.5055u {vdd} 2.505u {vdd} 2.5055u 0 3.505u 0 3.5055u {vdd})
rwl1 WLS1 WL1 200
cwl1 WL1 0 20f

* column, cell 0 programmed, cell 1 erased, the rest unselected and erased
xc0 BL WL0 CGP 0 fgcell
xc1 BL WL1 CG 0 fgcell
xc2 BL 0 CG 0 fgcell
xc3 BL 0 CG 0 fgcell
xc4 BL 0 CG 0 fgcell
xc5 BL 0 CG 0 fgcell
xc6 BL 0 CG 0 fgcell
xc7 BL 0 CG 0 fgcell
xc8 BL 0 CG 0 fgcell
xc9 BL 0 CG 0 fgcell
xc10 BL 0 CG 0 fgcell
xc11 BL 0 CG 0 fgcell
xc12 BL 0 CG 0 fgcell
xc13 BL 0 CG 0 fgcell
xc14 BL 0 CG 0 fgcell
xc15 BL 0 CG 0 fgcell
cwire BL 0 10f

xsa BL RPI INIT EN PBIAS TB0 TB1 TB2 TB3 Q VDD 0 vicra_sa

* bridge input and short wire
cq Q 0 5f

.save v(bl) v(q) v(rpi) v(en) i(vdd)
.tran 0.2n 4.56u
.control
set num_threads=1
run
let vmax = maximum(v(rpi))
let half = vmax / 2
let level = 0.35 * vmax

* '0' reads in cycles 1 and 3, from rp to the line's last sample above the
* sensing level. A line that the cell discharges while rp is still rising never
* reaches the level and is sensed at once, where a crossing measure would fail.
meas tran trp1 when v(rpi)=$&half rise=1 from=1.5u to=1.6u
meas tran trp3 when v(rpi)=$&half rise=1 from=3.5u to=3.6u
let above = v(bl) gt level
let last1 = maximum(time * above * (time gt trp1) * (time lt 2e-6))
let last3 = maximum(time * above * (time gt trp3) * (time lt 4e-6))
let sense = vector(3)
let sense[0] = last1 - trp1
let sense[1] = last3 - trp3
let sense[2] = 0
let t_sense_ns = 1e9 * maximum(sense)

* '1' reads in cycles 0 and 2, level at the strobe
meas tran one0 find v(bl) at=1u
meas tran one2 find v(bl) at=3u
let ones = vector(2)
let ones[0] = one0
let ones[1] = one2
let one_strobe_v = minimum(ones)
let one_strobe_share = one_strobe_v / vmax

* q after each strobe, expected 1 0 1 0
meas tran q0 find v(q) at=1.53u
meas tran q1 find v(q) at=2.53u
meas tran q2 find v(q) at=3.53u
meas tran q3 find v(q) at=4.53u
let read_errors = (q0 lt half) + (q1 gt half) + (q2 lt half) + (q3 gt half)

meas tran bl_min_v min v(bl) from=0.1u to=4.56u

* idle supply current of the slice, the channel held with its line at ground
meas tran i_idle avg i(vdd) from=0.2u to=0.5u
let i_idle_na = -1e9 * i_idle
echo "t_sense_ns = $&t_sense_ns"
echo "one_strobe_v = $&one_strobe_v"
echo "one_strobe_share = $&one_strobe_share"
echo "read_errors = $&read_errors"
echo "bl_min_v = $&bl_min_v"
echo "i_idle_na = $&i_idle_na"
rusage time
.endc
.end
