* load of one slice on the shared lines
* Channels of the load devices sit on the rail that turns them on, which gives each line
* its largest gate load.
.subckt timing_slice_load INIT RPI EN TB0 TB1 TB2 TB3 VDD VSS
XMN VSS INIT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* rp driver input and its second stage
XP1 rpb RPI VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN1 rpb RPI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
crpb rpb VSS 6f

* gate s, m5 and the local enable inverter with its two gates
XSP VDD EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM5 VSS EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPE enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNE enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM4 VDD enb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSN VSS enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* trim switches
XS0 VDD TB0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS1 VDD TB1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS2 VDD TB2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS3 VDD TB3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire of one drawn slice, per net from its extraction
* The shared lines keep their coupling to each other, so INIT's edges kick RPI and EN
* as they do in the byte; the rest of each net's wire goes to ground.
cinitrpi INIT RPI 2.70f
cinitend INIT EN 0.33f
crpien RPI EN 0.10f
cinit INIT VSS 3.07f
crpi RPI VSS 3.70f
cen EN VSS 5.87f
ctb0 TB0 VSS 5.0f
ctb1 TB1 VSS 6.7f
ctb2 TB2 VSS 6.7f
ctb3 TB3 VSS 4.8f
.ends timing_slice_load
