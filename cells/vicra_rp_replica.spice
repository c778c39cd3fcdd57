.subckt vicra_rp_replica BL RPI INIT VDD VSS

* reset
* 1 um is enough because the driver's fall is slow, and a wider device leaks more onto bl
XMN BL INIT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* rp driver
* drives only the output stage, 0.2 um pfet against leakage
XP1 RPB RPI VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum
XN1 RPB RPI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* lifts bl to v_start within a few ns, 0.2 um against 21 nA of leakage while rp is low
XP2 RP RPB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* long channel slows the fall to several ns, so mn can hold bl above -0.3 v
XN2 RP RPB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* reading capacitor, top plate on bl
* 125 fF typical, so that blr starts well above its trip with 24 cells selected
XCR BL RP sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75

.ends vicra_rp_replica
