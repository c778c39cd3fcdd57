.subckt vicra_keeper BL LIM VDD VSS

* m2
* its current is set by the dac, 0.2 um against leakage onto bl
XM2 BL KG LIM VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* inv1
* long channel, trip at 0.36 to 0.44 vdd and little current at v_start
XP1 KG BL VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* long channel, sets the trip point with the pfet
XN1 KG BL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends vicra_keeper
