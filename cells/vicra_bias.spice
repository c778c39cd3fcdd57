.subckt vicra_bias PBIAS PDB VDD

* reference unit
XB1 PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dac unit size, carries all of iref, one lsb

* power-down pull-up
XPU PBIAS PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel: off, it moves a unit's current by under 4 ppm at ff_hot and fs_hot; on, it lifts pbias to 10 mv below vdd in 0.35 us at ss_cold

* end dummies
* drawn either side of the reference on its poly, so it sees the same edges as a dac unit; drain on source
XD1 VDD PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD2 VDD PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends vicra_bias
