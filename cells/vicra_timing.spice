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

* inverter with a long tail under its nfet, whose gate is at VDD, so only the fall is slow
* and the long channel's charge is not switched by the input
.subckt vicra_timing_starved_fall in out VDD VSS l_tail=4
XMN out in tail VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
XMT tail VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l={l_tail} ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ length sets the delay
XMP out in VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ untimed edge, minimum
.ends vicra_timing_starved_fall

* the same with the long tail over its pfet, gate at VSS, so only the rise is slow
.subckt vicra_timing_starved_rise in out VDD VSS l_tail=4
XMT tail VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l={l_tail} ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ length sets the delay
XMP out in tail VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
XMN out in VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ untimed edge, minimum
.ends vicra_timing_starved_rise

* rising-edge register with weak keepers
.subckt vicra_timing_dff d q ck ckb VDD VSS

* master, open while ck is low
XMTN d ckb master VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTP d ck master VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: the nfet shares the level and a cycle is 1 us
XMI master master_b VDD VSS vicra_timing_inv
XMK master_b master VDD VSS vicra_timing_inv l_n=4 l_p=4 w_p=0.42 $ weak keeper, loses to the gate at fs, 1.5 V, 0 C

* slave, open while ck is high
XSTN master_b ck slave VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSTP master_b ckb slave VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: the nfet shares the level and a cycle is 1 us
XSI slave q VDD VSS vicra_timing_inv
XSK q slave VDD VSS vicra_timing_inv l_n=4 l_p=4 w_p=0.42 $ weak keeper, loses to the gate at fs, 1.5 V, 0 C
.ends vicra_timing_dff

* latch, open while en is high
.subckt vicra_timing_latch d q en enb VDD VSS
XTN d en held VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTP d enb held VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ open for 20 ns or more, so minimum
XI held q VDD VSS vicra_timing_inv
XK q held VDD VSS vicra_timing_inv l_n=4 l_p=4 w_p=0.42 $ weak keeper
.ends vicra_timing_latch

.subckt vicra_timing CLK ACTD STBD ACTR HOLDR STBR WLEI WLPI PDM TRIM0 TRIM1 TRIM2 TRIM3
+ INITD RPD END INITR RPR ENR WLE WLP TB0 TB1 TB2 TB3 PDB VDD VSS

* clock buffer
XCLK0 CLK clock_b VDD VSS vicra_timing_inv $ seven registers of minimum pass devices
XCLK1 clock_b clock VDD VSS vicra_timing_inv $ seven registers, two strobe gates and the start delay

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

* power-down gate of the pbias pull-up
* The controller holds every channel's controls low in power-down and the clock
* registers them before it stops, so the channels need no gate of their own.
XINPD PDM PDB VDD VSS vicra_timing_inv $ one pull-up gate and its wire across the core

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
* INIT must rise 3 ns or more after EN falls at ff, 1.98 V, 0 C, so the clock reaches the pulse
* gate through two slow stages. The first has its long device as a tail with its gate at VDD,
* which takes the long gate off the clock net. In the second only the device of the timed edge
* is long, which limits the crowbar current on the slow edges.
XCD0 clock clock_d0 VDD VSS vicra_timing_starved_fall l_tail=4.5 $ timed fall, 3.4 ns of gap at ff, 1.98 V, 0 C
XCD1 clock_d0 clock_d1 VDD VSS vicra_timing_inv l_p=4.5 w_p=0.42 $ long pfet: timed rise
XCD2 clock_d1 start_b VDD VSS vicra_timing_inv l_p=2 w_p=0.42 $ weak pfet: little crowbar on the slow input
XCD3 start_b start VDD VSS vicra_timing_inv l_p=1 w_p=0.42 $ weak pfet: start_b rises slowly at the clock fall

* pulse delay chain
XA1 chain_a start VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ resets chain_a while the clock is low
XA2 chain_a start chain_tail VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
* The tail device has its gate at VDD, so its channel charge does not switch. It is one device
* rather than a stack, because the inner channels of a stack discharge chain_a at once. 18 um is
* the longest length that the ss model accepts at this width.
XA3 chain_tail VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ tail current about 3 ua at tt
XB1 chain_b chain_a VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=5.9 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate area and chain_a's drawn wire set the pulse width, 27 ns at tt and 51 ns at ss_cold extracted
XB2 chain_b chain_a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=5.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel: little crowbar on the slow edge
XC chain_b chain_c VDD VSS vicra_timing_inv
XD chain_c chain_d VDD VSS vicra_timing_inv

* shared pulse
XP start_b chain_d pulse VDD VSS vicra_timing_nor2
XPB pulse pulse_b VDD VSS vicra_timing_inv

* channel activity
* ACT reaches the INIT gates through a latch that opens only while the pulse is high. On
* wake-up INIT is then held high by the pulse when ACT arrives, and on the way to idle INIT
* rises with the pulse, after EN has fallen.
XLAD act_data_b act_data_late pulse pulse_b VDD VSS vicra_timing_latch
XLAR act_replica_b act_replica_late pulse pulse_b VDD VSS vicra_timing_latch

* data init
XIND act_data_late pulse_b init_data_n VDD VSS vicra_timing_nand2 w_n=0.42 w_p=0.42
XIND1 init_data_n init_data_b VDD VSS vicra_timing_inv
XIND2 init_data_b INITD VDD VSS vicra_timing_inv w_n=0.84 w_p=1.68 $ eight 1 um reset gates, 26 fF of wire

* data read pulse
XRDD0 INITD init_data_d0 VDD VSS vicra_timing_starved_rise l_tail=6 $ rp rises 2 ns or more after init falls
XRDD1 init_data_d0 init_data_late VDD VSS vicra_timing_inv l_n=3 l_p=1 w_p=0.42 $ long nfet: same edge; weak pfet against crowbar on the slow input
XRPD INITD init_data_late RPD VDD VSS vicra_timing_nor2 w_n=0.42 w_p=1.68 $ eight rp driver inputs, 26 fF of wire

* data strobe
XEND stb_data_b clock strobe_data VDD VSS vicra_timing_nor2 w_p=0.42 $ one inverter; the rise at the clock fall is not timed
XEN0 strobe_data strobe_data_b VDD VSS vicra_timing_inv
XEN1 strobe_data_b END VDD VSS vicra_timing_inv w_n=0.84 w_p=0.84 $ eight slices of four gates, 26 fF of wire; the rise at the clock fall is not timed

* replica init, skipped while hold is set
XPH pulse hold_b pulse_replica_b VDD VSS vicra_timing_nand2 w_n=0.42 w_p=0.42
XINR act_replica_late pulse_replica_b init_replica_n VDD VSS vicra_timing_nand2 w_n=0.42 w_p=0.42
XINR1 init_replica_n init_replica_b VDD VSS vicra_timing_inv
XINR2 init_replica_b INITR VDD VSS vicra_timing_inv $ one slice

* replica read pulse
XRDR0 INITR init_replica_d0 VDD VSS vicra_timing_starved_rise l_tail=6 $ rp rises late
XRDR1 init_replica_d0 init_replica_late VDD VSS vicra_timing_inv l_n=3 l_p=1 w_p=0.42 $ long nfet: same edge; weak pfet against crowbar
XRPR INITR init_replica_late RPR VDD VSS vicra_timing_nor2 w_n=0.42 w_p=0.84 $ one slice

* replica strobe
XENR stb_replica_b clock strobe_replica VDD VSS vicra_timing_nor2 w_p=0.42 $ one inverter; the rise at the clock fall is not timed
XENR0 strobe_replica strobe_replica_b VDD VSS vicra_timing_inv
XENR1 strobe_replica_b ENR VDD VSS vicra_timing_inv $ one slice

.ends vicra_timing
