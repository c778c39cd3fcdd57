contract read: one slice at trim 0 with a bench sink on its bit line, read through the controller

* kit, corner, supply and the sink, the controller and its stimulus, written by the runner
.include header.spice
.include cells.spice
.include fgcell.spice
.include controller.spice
.include stimulus.spice

vsupply VDD 0 {vdd}
vcg VCG 0 1.2
vcgp VCGP 0 0
iref IREF 0 20n
xbias IREF PDB VDD vicra_bias
vwlsel WLSEL 0 {vdd}
vwloff WLOFF 0 0

* the controller's read controls, the replica idle and trim 0, so that no keeper current flows
vlow LOWS 0 0
ractr LOWS ACTR 2k
rholdr LOWS HOLDR 2k
rstbr LOWS STBR 2k
rwlei LOWS WLEI 2k
rwlpi LOWS WLPI 2k
rtrim0 LOWS TRIM0 2k
rtrim1 LOWS TRIM1 2k
rtrim2 LOWS TRIM2 2k
rtrim3 LOWS TRIM3 2k
rpdm LOWS PDM 2k

xtiming CLK ACTD STBD ACTR HOLDR STBR WLEI WLPI PDM TRIM0 TRIM1 TRIM2 TRIM3
+ INITD RPD END INITR RPR ENR WLE WLP TB0 TB1 TB2 TB3 PDB VDD 0 vicra_timing

* the other seven slices and the wire on the data lines
cinitd INITD 0 60f
crpd RPD 0 50f
cend END 0 60f

xsa BL RPD INITD END IREF TB0 TB1 TB2 TB3 Q0 VDD 0 vicra_sa
cq Q0 0 5f

* the other data inputs of the controller held low
vqlow Q1 0 0
rq2 Q1 Q2 1
rq3 Q1 Q3 1
rq4 Q1 Q4 1
rq5 Q1 Q5 1
rq6 Q1 Q6 1
rq7 Q1 Q7 1

* column with its selected cell programmed, and the sink
xcell0 BL WLSEL VCGP 0 fgcell
xcell1 BL WLOFF VCG 0 fgcell
xcell2 BL WLOFF VCG 0 fgcell
xcell3 BL WLOFF VCG 0 fgcell
xcell4 BL WLOFF VCG 0 fgcell
xcell5 BL WLOFF VCG 0 fgcell
xcell6 BL WLOFF VCG 0 fgcell
xcell7 BL WLOFF VCG 0 fgcell
xcell8 BL WLOFF VCG 0 fgcell
xcell9 BL WLOFF VCG 0 fgcell
xcell10 BL WLOFF VCG 0 fgcell
xcell11 BL WLOFF VCG 0 fgcell
xcell12 BL WLOFF VCG 0 fgcell
xcell13 BL WLOFF VCG 0 fgcell
xcell14 BL WLOFF VCG 0 fgcell
xcell15 BL WLOFF VCG 0 fgcell
cwire BL 0 10f
isink BL 0 {sink}

.save v(vdd) v(clk) v(bl) v(q0) v(end) v(rpd) v(initd) v(cal_done) v(dout0)
.tran 2n {tstop}
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata read.txt v(vdd) v(clk) v(bl) v(q0) v(end) v(rpd) v(initd) v(cal_done) v(dout0)
rusage time
.endc
.end
