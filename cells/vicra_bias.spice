.subckt vicra_bias PBIAS VDD

* reference unit
XB1 PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dac unit size, carries all of iref, one lsb

.ends vicra_bias
