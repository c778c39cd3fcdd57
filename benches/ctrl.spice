
abridgein [CAL PD RATE1 RATE0 QR Q7 Q6 Q5 Q4 Q3 Q2 Q1 Q0 RD RST_N CLK]
+ [dcal dpd drate1 drate0 dqr dq7 dq6 dq5 dq4 dq3 dq2 dq1 dq0 drd drstn dclk] adcctrl
.model adcctrl adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=0.5n fall_delay=0.5n

* d_cosim takes each vector msb first
actrl [dcal dpd drate1 drate0 dqr dq7 dq6 dq5 dq4 dq3 dq2 dq1 dq0 drd drstn dclk]
+ [dpdm ddout7 ddout6 ddout5 ddout4 ddout3 ddout2 ddout1 ddout0 dcalfail dcaldone
+ dtrim3 dtrim2 dtrim1 dtrim0 dwlp dwle dstbr dholdr dactr dstbd dactd] vicractrl
.model vicractrl d_cosim simulation="$ROOT/build/ctrl/vicra_ctrl_cosim.so" delay=0.5n

abridgeout [dpdm ddout7 ddout6 ddout5 ddout4 ddout3 ddout2 ddout1 ddout0 dcalfail dcaldone
+ dtrim3 dtrim2 dtrim1 dtrim0 dwlp dwle dstbr dholdr dactr dstbd dactd]
+ [cpdm DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 CAL_FAIL CAL_DONE
+ ctrim3 ctrim2 ctrim1 ctrim0 cwlp cwle cstbr choldr cactr cstbd cactd] dacctrl
.model dacctrl dac_bridge out_low=0 out_high={vdd} t_rise=0.5n t_fall=0.5n

* output resistance of a small standard cell into each macro input
rpdm cpdm PDM 2k
rtrim3 ctrim3 TRIM3 2k
rtrim2 ctrim2 TRIM2 2k
rtrim1 ctrim1 TRIM1 2k
rtrim0 ctrim0 TRIM0 2k
rwlp cwlp WLPI 2k
rwle cwle WLEI 2k
rstbr cstbr STBR 2k
rholdr choldr HOLDR 2k
ractr cactr ACTR 2k
rstbd cstbd STBD 2k
ractd cactd ACTD 2k

* microcontroller pins
cdout7 DOUT7 0 5f
cdout6 DOUT6 0 5f
cdout5 DOUT5 0 5f
cdout4 DOUT4 0 5f
cdout3 DOUT3 0 5f
cdout2 DOUT2 0 5f
cdout1 DOUT1 0 5f
cdout0 DOUT0 0 5f
ccaldone CAL_DONE 0 5f
ccalfail CAL_FAIL 0 5f
