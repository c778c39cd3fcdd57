contract read: one slice at trim 0 with a bench sink on its bit line

* kit, corner, supply and the sink, written by the runner
.include header.spice
.include cells.spice
.include fgcell.spice

vsupply VDD 0 {vdd}
vcg VCG 0 1.2
vcgp VCGP 0 0
iref IREF 0 20n
xbias IREF VDD vicra_bias
vwlsel WLSEL 0 {vdd}
vwloff WLOFF 0 0

* reads on every cycle from the first rise, trim 0 so that no keeper current flows
vclk clks 0 pulse(0 {vdd} 1u 1n 1n 499n 1u)
rclk clks CLK 100
vhigh HIGHS 0 {vdd}
vlow LOWS 0 0
ractd HIGHS ACTD 2k
rstbd HIGHS STBD 2k
ractr LOWS ACTR 2k
rholdr LOWS HOLDR 2k
rstbr LOWS STBR 2k
rwlei LOWS WLEI 2k
rwlpi LOWS WLPI 2k
rtrim0 LOWS TRIM0 2k
rtrim1 LOWS TRIM1 2k
rtrim2 LOWS TRIM2 2k
rtrim3 LOWS TRIM3 2k

xtiming CLK ACTD STBD ACTR HOLDR STBR WLEI WLPI TRIM0 TRIM1 TRIM2 TRIM3
+ INITD RPD END INITR RPR ENR WLE WLP TB0 TB1 TB2 TB3 VDD 0 vicra_timing

* the other seven slices and the wire on the data lines
cinitd INITD 0 60f
crpd RPD 0 50f
cend END 0 60f

xsa BL RPD INITD END IREF TB0 TB1 TB2 TB3 Q VDD 0 vicra_sa
cq Q 0 5f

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

.save v(vdd) v(clk) v(bl) v(q) v(end) v(rpd)
.tran 2n 3.4u
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata read.txt v(vdd) v(clk) v(bl) v(q) v(end) v(rpd)
rusage time
.endc
.end
