vicra byte: calibration, then A5 5A FF 00 at 1 MHz, 4 MHz and 125 kHz
.include benches/byte_stim.spice

.include benches/macro.spice

.save v(vdd) v(clk) v(rst_n) v(cal_done) v(cal_fail) v(trim0) v(trim1) v(trim2) v(trim3)
+ v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(bl0) v(bl1) v(bl2) v(bl3) v(bl4) v(bl5) v(bl6) v(bl7) v(xbyte.xmacro.rpd) v(xbyte.xmacro.end) v(q0) v(q1)
+ v(rate0) v(rate1)
* 50 ns caps the step in quiet stretches only, where a 10 ns cap doubled the
* run time and moved no figure; edges and breakpoints set their own steps
.tran 50n {tstop}
* Trapezoidal integration flipped closed latches at the next read's RP rise and read
* 8 bits wrong at ss_cold, where gear and runs at reltol 1e-4 read none wrong.
.options method=gear
.control
set num_threads=1
run

set wr_singlescale
set wr_vecnames
wrdata byte.txt v(vdd) v(clk) v(rst_n) v(cal_done) v(cal_fail) v(xbyte.xmacro.rpd) v(xbyte.xmacro.end) v(trim0) v(trim1) v(trim2) v(trim3)
+ v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(bl0) v(bl1) v(bl2) v(bl3) v(bl4) v(bl5) v(bl6) v(bl7) v(q0) v(q1) v(rate0) v(rate1)
rusage time
.endc
.end
