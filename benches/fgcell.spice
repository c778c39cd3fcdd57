* bench model of a floating-gate cell, not part of the ip

.subckt fgcell D WL CG S

* select device, minimum cell width
XMS D WL MID S sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* storage device, programmed state is a lower cg level
XMF MID CG S S sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends fgcell
