.subckt vicra_sa_replica BL RPI INIT EN PBIAS TB0 TB1 TB2 TB3 Q VDD VSS

XRP BL RPI INIT VDD VSS vicra_rp_replica
XDAC LIM PBIAS TB0 TB1 TB2 TB3 VDD vicra_dac
XKEEP BL LIM VDD VSS vicra_keeper
XOUT BL EN Q VDD VSS vicra_out

* estimated wire
* each net's total wiring capacitance in the extracted data slice, taken to vss; bl's
* coupling to rp sits in vicra_rp_replica
CWBL BL VSS 5.3f
CWRPI RPI VSS 6.5f
CWINIT INIT VSS 6.1f
CWEN EN VSS 6.3f
CWPBIAS PBIAS VSS 8.8f
CWTB0 TB0 VSS 5.0f
CWTB1 TB1 VSS 6.7f
CWTB2 TB2 VSS 6.7f
CWTB3 TB3 VSS 4.8f
CWLIM LIM VSS 3.4f
CWQ Q VSS 2.8f

.ends vicra_sa_replica
