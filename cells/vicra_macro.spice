.include vicra_timing.spice
.include vicra_core.spice

.subckt vicra_macro CLK ACTD STBD ACTR HOLDR STBR WLEI WLPI PDM TRIM0 TRIM1 TRIM2 TRIM3 IREF
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BLR WLE WLP
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 QR VDD VSS

xtiming CLK ACTD STBD ACTR HOLDR STBR WLEI WLPI PDM TRIM0 TRIM1 TRIM2 TRIM3
+ INITD RPD END INITR RPR ENR WLE WLP TB0 TB1 TB2 TB3 PDB VDD VSS vicra_timing

xcore BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BLR INITD RPD END INITR RPR ENR
+ IREF PDB TB0 TB1 TB2 TB3 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 QR VDD VSS vicra_core

.ends vicra_macro
