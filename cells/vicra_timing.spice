* Logic pfets are drawn at 0.2 um. At 0.15 um a pfet_01v8 leaks about 25 nA/um at ff_hot,
* which alone would draw 0.7 uA from this block.

.subckt vicra_timing_inv in out VDD VSS w_n=0.42 w_p=0.84 l_n=0.15 l_p=0.2
XMN out in VSS VSS sky130_fd_pr__nfet_01v8 w={w_n} l={l_n} ad={w_n*0.29} as={w_n*0.29} pd={2*(w_n+0.29)} ps={2*(w_n+0.29)}
XMP out in VDD VDD sky130_fd_pr__pfet_01v8 w={w_p} l={l_p} ad={w_p*0.29} as={w_p*0.29} pd={2*(w_p+0.29)} ps={2*(w_p+0.29)}
.ends vicra_timing_inv

.subckt vicra_timing_nand2 a b out VDD VSS w_n=0.84 w_p=0.84
XMNA out a mid VSS sky130_fd_pr__nfet_01v8 w={w_n} l=0.15 ad={w_n*0.29} as={w_n*0.29} pd={2*(w_n+0.29)} ps={2*(w_n+0.29)}
XMNB mid b VSS VSS sky130_fd_pr__nfet_01v8 w={w_n} l=0.15 ad={w_n*0.29} as={w_n*0.29} pd={2*(w_n+0.29)} ps={2*(w_n+0.29)}
XMPA out a VDD VDD sky130_fd_pr__pfet_01v8 w={w_p} l=0.2 ad={w_p*0.29} as={w_p*0.29} pd={2*(w_p+0.29)} ps={2*(w_p+0.29)}
XMPB out b VDD VDD sky130_fd_pr__pfet_01v8 w={w_p} l=0.2 ad={w_p*0.29} as={w_p*0.29} pd={2*(w_p+0.29)} ps={2*(w_p+0.29)}
.ends vicra_timing_nand2

.subckt vicra_timing_nor2 a b out VDD VSS w_n=0.42 w_p=1.68
XMNA out a VSS VSS sky130_fd_pr__nfet_01v8 w={w_n} l=0.15 ad={w_n*0.29} as={w_n*0.29} pd={2*(w_n+0.29)} ps={2*(w_n+0.29)}
XMNB out b VSS VSS sky130_fd_pr__nfet_01v8 w={w_n} l=0.15 ad={w_n*0.29} as={w_n*0.29} pd={2*(w_n+0.29)} ps={2*(w_n+0.29)}
XMPA mid a VDD VDD sky130_fd_pr__pfet_01v8 w={w_p} l=0.2 ad={w_p*0.29} as={w_p*0.29} pd={2*(w_p+0.29)} ps={2*(w_p+0.29)}
XMPB out b mid VDD sky130_fd_pr__pfet_01v8 w={w_p} l=0.2 ad={w_p*0.29} as={w_p*0.29} pd={2*(w_p+0.29)} ps={2*(w_p+0.29)}
.ends vicra_timing_nor2

* rising-edge register with weak keepers
.subckt vicra_timing_dff d q ck ckb VDD VSS

* master, open while ck is low
XMTN d ckb master VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTP d ck master VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ wide pfet: passes a high level at ss_cold
XMI master master_b VDD VSS vicra_timing_inv
XMK master_b master VDD VSS vicra_timing_inv l_n=4 l_p=4 w_p=0.42 $ weak keeper, loses to the gate at fs, 1.5 V, 0 C

* slave, open while ck is high
XSTN master_b ck slave VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSTP master_b ckb slave VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ wide pfet: passes a high level at ss_cold
XSI slave q VDD VSS vicra_timing_inv
XSK q slave VDD VSS vicra_timing_inv l_n=4 l_p=4 w_p=0.42 $ weak keeper, loses to the gate at fs, 1.5 V, 0 C
.ends vicra_timing_dff

.subckt vicra_timing CLK ACTD STBD ACTR HOLDR STBR WLEI WLPI TRIM0 TRIM1 TRIM2 TRIM3
+ INITD RPD END INITR RPR ENR WLE WLP TB0 TB1 TB2 TB3 VDD VSS

* clock buffer
XCLK0 CLK clock_b VDD VSS vicra_timing_inv w_n=0.84 w_p=1.68 $ clock load of seven registers
XCLK1 clock_b clock VDD VSS vicra_timing_inv w_n=0.84 w_p=1.68 $ clock load of seven registers

* input inverters, minimum size
XINAD ACTD act_data_in VDD VSS vicra_timing_inv
XINSD STBD stb_data_in VDD VSS vicra_timing_inv
XINAR ACTR act_replica_in VDD VSS vicra_timing_inv
XINHR HOLDR hold_in VDD VSS vicra_timing_inv
XINSR STBR stb_replica_in VDD VSS vicra_timing_inv
XINWE WLEI wle_in VDD VSS vicra_timing_inv
XINWP WLPI wlp_in VDD VSS vicra_timing_inv

* trim switch gates
* The TRIM input inverters drive the TB lines directly, because the code is static while reading.
XINT0 TRIM0 TB0 VDD VSS vicra_timing_inv
XINT1 TRIM1 TB1 VDD VSS vicra_timing_inv
XINT2 TRIM2 TB2 VDD VSS vicra_timing_inv
XINT3 TRIM3 TB3 VDD VSS vicra_timing_inv

* registers
XRAD act_data_in act_data_b clock clock_b VDD VSS vicra_timing_dff
XRSD stb_data_in stb_data_b clock clock_b VDD VSS vicra_timing_dff
XRAR act_replica_in act_replica_b clock clock_b VDD VSS vicra_timing_dff
XRHR hold_in hold_b clock clock_b VDD VSS vicra_timing_dff
XRSR stb_replica_in stb_replica_b clock clock_b VDD VSS vicra_timing_dff
XRWE wle_in wle_b clock clock_b VDD VSS vicra_timing_dff
XRWP wlp_in wlp_b clock clock_b VDD VSS vicra_timing_dff

* replica select drivers
XWE wle_b WLE VDD VSS vicra_timing_inv $ one select gate
XWP wlp_b WLP VDD VSS vicra_timing_inv w_n=0.84 w_p=1.68 $ 24 select gates and wire

* pulse start delay
* The pulse must start after hold_b settles, so the clock reaches the pulse gate through two
* slow inverters. EN also falls well ahead of INIT this way.
XCD0 clock clock_d0 VDD VSS vicra_timing_inv l_n=1 l_p=1 w_p=0.42 $ long channel: about 0.4 ns
XCD1 clock_d0 clock_d1 VDD VSS vicra_timing_inv l_n=1 l_p=1 w_p=0.42 $ long channel: about 0.4 ns
XCD2 clock_d1 start_b VDD VSS vicra_timing_inv
XCD3 start_b start VDD VSS vicra_timing_inv

* pulse delay chain
XA1 chain_a start VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ resets chain_a while the clock is low
XA2 chain_a start chain_tail VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
* The tail device has its gate at VDD, so its channel charge does not switch. It is one device
* rather than a stack, because the inner channels of a stack discharge chain_a at once. 18 um is
* the longest length that the ss model accepts at this width.
XA3 chain_tail VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ tail current about 3 ua at tt
XB1 chain_b chain_a VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=8.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate area sets the pulse width
XB2 chain_b chain_a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel: little crowbar on the slow edge
XC chain_b chain_c VDD VSS vicra_timing_inv
XD chain_c chain_d VDD VSS vicra_timing_inv

* shared pulse
XP start_b chain_d pulse VDD VSS vicra_timing_nor2
XPB pulse pulse_b VDD VSS vicra_timing_inv

* data channel activity
* INIT follows a delayed copy of ACT. On wake-up the pulse is then already high, so INIT does not
* dip, and on the way to idle EN is already low when INIT rises.
XAD1 act_data_b act_data_d0 VDD VSS vicra_timing_inv l_n=2 l_p=4 w_p=0.42 $ long channel: outlasts the pulse start
XAD2 act_data_d0 act_data_d1 VDD VSS vicra_timing_inv l_n=2 l_p=4 w_p=0.42 $ long channel: outlasts the pulse start
XAD3 act_data_d1 act_data_late VDD VSS vicra_timing_inv l_n=2 l_p=4 w_p=0.42 $ long channel: outlasts the pulse start

* data init
XIND act_data_late pulse_b init_data_n VDD VSS vicra_timing_nand2
XIND1 init_data_n init_data_b VDD VSS vicra_timing_inv w_n=0.84 w_p=1.68 $ taper to the line driver
XIND2 init_data_b INITD VDD VSS vicra_timing_inv w_n=1.68 w_p=3.36 $ eight 2 um reset gates and wire

* data read pulse
XRDD0 INITD init_data_d0 VDD VSS vicra_timing_inv l_p=4 w_p=0.42 $ long pfet: rp rises at least 3 ns after init falls
XRDD1 init_data_d0 init_data_late VDD VSS vicra_timing_inv l_n=2 $ long nfet: same edge
XRPD INITD init_data_late RPD VDD VSS vicra_timing_nor2 w_n=0.84 w_p=3.36 $ eight rp driver inputs and wire

* data strobe
XEND stb_data_b clock strobe_data VDD VSS vicra_timing_nor2 w_n=0.42 w_p=1.68
XEN0 strobe_data strobe_data_b VDD VSS vicra_timing_inv
XEN1 strobe_data_b END VDD VSS vicra_timing_inv w_n=1.26 w_p=2.52 $ 16 gates and wire

* replica channel activity
XAR1 act_replica_b act_replica_d0 VDD VSS vicra_timing_inv l_n=2 l_p=4 w_p=0.42 $ long channel: outlasts the pulse start
XAR2 act_replica_d0 act_replica_d1 VDD VSS vicra_timing_inv l_n=2 l_p=4 w_p=0.42 $ long channel: outlasts the pulse start
XAR3 act_replica_d1 act_replica_late VDD VSS vicra_timing_inv l_n=2 l_p=4 w_p=0.42 $ long channel: outlasts the pulse start

* replica init, skipped while hold is set
XPH pulse hold_b pulse_replica_b VDD VSS vicra_timing_nand2
XINR act_replica_late pulse_replica_b init_replica_n VDD VSS vicra_timing_nand2
XINR1 init_replica_n init_replica_b VDD VSS vicra_timing_inv
XINR2 init_replica_b INITR VDD VSS vicra_timing_inv

* replica read pulse
XRDR0 INITR init_replica_d0 VDD VSS vicra_timing_inv l_p=4 w_p=0.42 $ long pfet: rp rises late
XRDR1 init_replica_d0 init_replica_late VDD VSS vicra_timing_inv l_n=2 $ long nfet: same edge
XRPR INITR init_replica_late RPR VDD VSS vicra_timing_nor2

* replica strobe
XENR stb_replica_b clock strobe_replica VDD VSS vicra_timing_nor2
XENR0 strobe_replica strobe_replica_b VDD VSS vicra_timing_inv
XENR1 strobe_replica_b ENR VDD VSS vicra_timing_inv

.ends vicra_timing
