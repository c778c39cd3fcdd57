.subckt vicra_sa_replica BL RPI INIT EN PBIAS TB0 TB1 TB2 TB3 Q VDD VSS

XRP BL RPI INIT VDD VSS vicra_rp_replica
XDAC LIM PBIAS TB0 TB1 TB2 TB3 VDD vicra_dac
XKEEP BL LIM VDD VSS vicra_keeper
XOUT BL EN Q VDD VSS vicra_out

.ends vicra_sa_replica
