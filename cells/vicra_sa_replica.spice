.subckt vicra_sa_replica BL RPI INIT EN PBIAS TB0 TB1 TB2 TB3 Q VDD VSS

XRP BL RPI INIT VDD VSS vicra_rp_replica
XDAC LIM PBIAS TB0 TB1 TB2 TB3 VDD vicra_dac
XKEEP BL LIM VDD VSS vicra_keeper
XOUT BL EN Q VDD VSS vicra_out

* estimated wire, as drawn for a data slice
CWBL BL VSS 3.3f
CWRPI RPI VSS 3.3f
CWINIT INIT VSS 3.3f
CWEN EN VSS 3.3f
CWPBIAS PBIAS VSS 3.3f
CWTB0 TB0 VSS 3.3f
CWTB1 TB1 VSS 3.3f
CWTB2 TB2 VSS 3.3f
CWTB3 TB3 VSS 3.3f

.ends vicra_sa_replica
