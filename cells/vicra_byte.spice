.include vicra_sa_replica.spice

.subckt vicra_byte CLK ACTD STBD ACTR HOLDR STBR WLEI WLPI PDM TRIM0 TRIM1 TRIM2 TRIM3 IREF
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BLR WLE WLP VCG VCGP
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 QR VDD VSS

xtiming CLK ACTD STBD ACTR HOLDR STBR WLEI WLPI PDM TRIM0 TRIM1 TRIM2 TRIM3
+ INITD RPD END INITR RPR ENR WLE WLP TB0 TB1 TB2 TB3 PDB VDD VSS vicra_timing

xbias IREF PDB VDD vicra_bias

* data slices
xsa0 BL0 RPD INITD END IREF TB0 TB1 TB2 TB3 Q0 VDD VSS vicra_sa
xsa1 BL1 RPD INITD END IREF TB0 TB1 TB2 TB3 Q1 VDD VSS vicra_sa
xsa2 BL2 RPD INITD END IREF TB0 TB1 TB2 TB3 Q2 VDD VSS vicra_sa
xsa3 BL3 RPD INITD END IREF TB0 TB1 TB2 TB3 Q3 VDD VSS vicra_sa
xsa4 BL4 RPD INITD END IREF TB0 TB1 TB2 TB3 Q4 VDD VSS vicra_sa
xsa5 BL5 RPD INITD END IREF TB0 TB1 TB2 TB3 Q5 VDD VSS vicra_sa
xsa6 BL6 RPD INITD END IREF TB0 TB1 TB2 TB3 Q6 VDD VSS vicra_sa
xsa7 BL7 RPD INITD END IREF TB0 TB1 TB2 TB3 Q7 VDD VSS vicra_sa

* replica slice and column
xsar BLR RPR INITR ENR IREF TB0 TB1 TB2 TB3 QR VDD VSS vicra_sa_replica
xreplica BLR WLE WLP VCG VCGP VSS vicra_replica

* The shared lines run across the drawn slices, whose extraction carries their
* wire, so no estimated load is added here.
.ends vicra_byte
