.include vicra_macro.spice

.subckt vicra_byte CLK ACTD STBD ACTR HOLDR STBR WLEI WLPI PDM TRIM0 TRIM1 TRIM2 TRIM3 IREF
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BLR WLE WLP VCG VCGP
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 QR VDD VSS

xmacro CLK ACTD STBD ACTR HOLDR STBR WLEI WLPI PDM TRIM0 TRIM1 TRIM2 TRIM3 IREF
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BLR WLE WLP
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 QR VDD VSS vicra_macro

* the replica column belongs to the memory array
xreplica BLR WLE WLP VCG VCGP VSS vicra_replica

.ends vicra_byte
