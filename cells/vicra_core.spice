.include vicra_sa.spice
.include vicra_sa_replica.spice
.include vicra_bias.spice

.subckt vicra_core BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BLR INITD RPD END INITR RPR ENR
+ PBIAS PDB TB0 TB1 TB2 TB3 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 QR VDD VSS

* replica slice, its channel lines its own
xsar BLR RPR INITR ENR PBIAS TB0 TB1 TB2 TB3 QR VDD VSS vicra_sa_replica

* data slices
xsa0 BL0 RPD INITD END PBIAS TB0 TB1 TB2 TB3 Q0 VDD VSS vicra_sa
xsa1 BL1 RPD INITD END PBIAS TB0 TB1 TB2 TB3 Q1 VDD VSS vicra_sa
xsa2 BL2 RPD INITD END PBIAS TB0 TB1 TB2 TB3 Q2 VDD VSS vicra_sa
xsa3 BL3 RPD INITD END PBIAS TB0 TB1 TB2 TB3 Q3 VDD VSS vicra_sa
xsa4 BL4 RPD INITD END PBIAS TB0 TB1 TB2 TB3 Q4 VDD VSS vicra_sa
xsa5 BL5 RPD INITD END PBIAS TB0 TB1 TB2 TB3 Q5 VDD VSS vicra_sa
xsa6 BL6 RPD INITD END PBIAS TB0 TB1 TB2 TB3 Q6 VDD VSS vicra_sa
xsa7 BL7 RPD INITD END PBIAS TB0 TB1 TB2 TB3 Q7 VDD VSS vicra_sa

* reference unit and power-down pull-up, between slices 3 and 4
xbias PBIAS PDB VDD vicra_bias

.ends vicra_core
