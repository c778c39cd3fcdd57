.include cells/vicra_byte.spice
.include benches/fgcell.spice
.include benches/array.spice
.include benches/ctrl.spice

* supplies and references, up before reset is released
vsupply VDD 0 pwl(0 0 0.5u {vdd})
vcg VCG 0 pwl(0 0 0.5u 1.2)
vcgp VCGP 0 0
iref IREF 0 pwl(0 0 0.5u 20n)

xbyte CLK ACTD STBD ACTR HOLDR STBR WLEI WLPI TRIM0 TRIM1 TRIM2 TRIM3 IREF
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BLR WLE WLP VCG VCGP
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 QR VDD 0 vicra_byte
xarray BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7
+ WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VCG VCGP 0 vicra_array
