.include ../benches/fgcell.spice

.subckt vicra_replica BLR WLE WLP VCG VCGP VSS

* erased cell, reads 0
XE BLR WLE VCG VSS fgcell

* programmed cells, 1.5 times the leakage of a 16-cell column
XP0 BLR WLP VCGP VSS fgcell
XP1 BLR WLP VCGP VSS fgcell
XP2 BLR WLP VCGP VSS fgcell
XP3 BLR WLP VCGP VSS fgcell
XP4 BLR WLP VCGP VSS fgcell
XP5 BLR WLP VCGP VSS fgcell
XP6 BLR WLP VCGP VSS fgcell
XP7 BLR WLP VCGP VSS fgcell
XP8 BLR WLP VCGP VSS fgcell
XP9 BLR WLP VCGP VSS fgcell
XP10 BLR WLP VCGP VSS fgcell
XP11 BLR WLP VCGP VSS fgcell
XP12 BLR WLP VCGP VSS fgcell
XP13 BLR WLP VCGP VSS fgcell
XP14 BLR WLP VCGP VSS fgcell
XP15 BLR WLP VCGP VSS fgcell
XP16 BLR WLP VCGP VSS fgcell
XP17 BLR WLP VCGP VSS fgcell
XP18 BLR WLP VCGP VSS fgcell
XP19 BLR WLP VCGP VSS fgcell
XP20 BLR WLP VCGP VSS fgcell
XP21 BLR WLP VCGP VSS fgcell
XP22 BLR WLP VCGP VSS fgcell
XP23 BLR WLP VCGP VSS fgcell

* wire load, about 80 um of bit line over 25 cell pitches at 0.2 fF/um
CW BLR VSS 16f

.ends vicra_replica
