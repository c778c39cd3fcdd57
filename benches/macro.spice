.include cells/vicra_byte.spice
.include benches/fgcell.spice
.include benches/array.spice
.include benches/ctrl.spice

* Supplies and IREF are held at their final values from t=0, so the run starts
* from the operating point with PBIAS settled, as the power-up order leaves it at
* RST_N's release. A ramp here would take PBIAS about 50 us to settle.
vsupply VDD 0 {vdd}
vcg VCG 0 1.2
vcgp VCGP 0 0
iref IREF 0 20n

* The timing block's registers and latches hold either state at the operating
* point, so they are set as a clock rise in reset leaves them. Their flip at the
* first rise would move PBIAS by about 1.3 mV, which takes tens of us to recover.
* The names are those of the extracted macro, where xtiming/xrad/slave becomes
* xtiming_xrad_slave.
.nodeset v(xbyte.xmacro.xtiming_xrad_slave)=0 v(xbyte.xmacro.xtiming_xrsd_slave)=0 v(xbyte.xmacro.xtiming_xrar_slave)=0
+ v(xbyte.xmacro.xtiming_xrhr_slave)=0 v(xbyte.xmacro.xtiming_xrsr_slave)=0 v(xbyte.xmacro.xtiming_xrwe_slave)=0
+ v(xbyte.xmacro.xtiming_xrwp_slave)=0 v(xbyte.xmacro.xtiming_act_data_late)=0 v(xbyte.xmacro.xtiming_act_replica_late)=0

xbyte CLK ACTD STBD ACTR HOLDR STBR WLEI WLPI PDM TRIM0 TRIM1 TRIM2 TRIM3 IREF
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BLR WLE WLP VCG VCGP
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 QR VDD 0 vicra_byte
xarray BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7
+ WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VCG VCGP 0 vicra_array
