set output build/layout
file mkdir $output

# drawing primitives, vias, tap rows and pins shared with the other layout scripts
source layout/draw.tcl

# row geometry
# Every row has its nfets at the bottom and its pfets at the top, and between them a band
# of metal2 tracks over the gates. Every pin of a gate is a metal1 strip across the whole band,
# except the gates of a transmission gate, whose strips reach only as far as their track.
set y_n 1.3
set y_nh 0.95
set y_pb 7.6
set vss_y 0.24
set vdd_y 9.2
set well_bottom 6.8
set well_top 9.54
set row_pitch 9.65
set track_first 1.95
set track_pitch 0.45
set tracks 12
set band_low [expr {$track_first - 0.25}]
set band_high [expr {$track_first + ($tracks - 1) * $track_pitch + 0.25}]

# device cells from the kit's generators
# Short devices are turned by 90 degrees, so their contacts face the rails and the gate
# contact sits on the west (b) or east (t) side. Long devices lie flat, with the gate
# contact along the channel, above an nfet (t) and below a pfet (b).
proc fet {type w l side} {
    global centre
    set name [format "timing_%s_%03d_%04d_%s" $type [expr {round($w * 100)}] [expr {round($l * 100)}] $side]
    if {![info exists centre($name)]} {
        global current
        load $name
        box values 0 0 0 0
        set contacts [expr {$side eq "t" ? {topc 1 botc 0} : {topc 0 botc 1}}]
        set defaults [sky130::sky130_fd_pr__${type}_01v8_defaults]
        sky130::sky130_fd_pr__${type}_01v8_draw [dict merge $defaults {guard 0} [list w $w l $l] $contacts]
        box values -30um -30um 30um 30um
        select area $type
        lassign [select bbox] x1 y1 x2 y2
        select clear
        set centre($name) [list [magic::i2u [expr {($x1 + $x2) / 2.0}]] [magic::i2u [expr {($y1 + $y2) / 2.0}]]]
        load $current
    }
    return $name
}

proc put {cell x y orientation} {
    global centre
    lassign $centre($cell) dx dy
    if {$orientation == 90} {
        set x [expr {$x - $dy}]
        set y [expr {$y + $dx}]
    } else {
        set x [expr {$x - $dx}]
        set y [expr {$y - $dy}]
    }
    box values 0 0 0 0
    getcell $cell $orientation child 0 0 parent [um $x] [um $y]
}

proc nturned {w l side x} {
    global y_n
    put [fet nfet $w $l $side] $x $y_n 90
}

# placed by the bottom contact, so that every pfet's drain meets the band at one height
proc pturned {w l side x} {
    global y_pb
    put [fet pfet $w $l $side] $x [expr {$y_pb + $l / 2.0 + 0.145}] 90
}

# placed by the right contact
proc nflat {w l right} {
    global y_nh
    put [fet nfet $w $l t] [expr {$right - $l / 2.0 - 0.145}] $y_nh 0
}

# the gate contact's metal runs at the pfets' drain height
proc pflat {w l right} {
    global y_pb
    put [fet pfet $w $l b] [expr {$right - $l / 2.0 - 0.145}] [expr {$y_pb + $w / 2.0 + 0.32}] 0
}

proc begin_cell {name} {
    global current
    set current $name
    load $name
    box values 0 0 0 0
}

proc reach {kind pin index} {
    global cell_reach
    if {[info exists cell_reach($kind,$pin)]} {
        return [lindex $cell_reach($kind,$pin) $index]
    }
    return full
}

proc end_cell {name width pins {wires {}}} {
    global cell_width cell_pins cell_wires
    set cell_width($name) $width
    set cell_pins($name) $pins
    set cell_wires($name) $wires
}

# gates
proc cell_inv {name wn wp} {
    global y_n y_pb vss_y vdd_y
    begin_cell $name
    set lane 0.28
    set out [expr {$lane + 0.485}]
    nturned $wn 0.15 b [expr {$lane + $wn / 2.0 + 0.275}]
    pturned $wp 0.2 b [expr {$lane + $wp / 2.0 + 0.32}]
    vwire m1 $lane 0.13 [expr {$y_n - 0.145}] [expr {$y_pb + 0.39}]
    stub $out [expr {$y_n + 0.22}] $y_pb
    stub $out [expr {$y_n - 0.22}] $vss_y
    stub $out [expr {$y_pb + 0.49}] $vdd_y
    end_cell $name [expr {$lane + max($wn + 0.275, $wp + 0.32) + 0.28}] [list in $lane out $out]
}

# both devices flat, drains joined east of their right contacts
proc cell_flat_inv {name wn ln wp lp} {
    global y_nh y_pb vss_y vdd_y
    begin_cell $name
    set right [expr {0.28 + max($ln, $lp) + 0.435}]
    set out [expr {$right + 0.15}]
    set lane [expr {$right - 0.6}]
    set y_pf [expr {$y_pb + $wp / 2.0 + 0.32}]
    nflat $wn $ln $right
    pflat $wp $lp $right
    stub [expr {$right - $ln - 0.29}] $y_nh $vss_y
    stub [expr {$right - $lp - 0.29}] $y_pf $vdd_y
    rect m1 [expr {$right - 0.115}] [expr {$y_nh - 0.13}] [expr {$out + 0.13}] [expr {$y_nh + 0.13}]
    rect m1 [expr {$right - 0.115}] [expr {$y_pf - 0.13}] [expr {$out + 0.13}] [expr {$y_pf + 0.13}]
    stub $out [expr {$y_nh - 0.13}] [expr {$y_pf + 0.13}]
    vwire m1 $lane 0.13 [expr {$y_nh + $wn / 2.0 + 0.16}] [expr {$y_pb + 0.115}]
    end_cell $name [expr {$out + 0.28}] [list in $lane out $out]
}

# turned nfet under a flat pfet, whose drain comes east to the nfet's column
proc cell_delay_inv {name lp} {
    global y_n y_pb vss_y vdd_y
    begin_cell $name
    set right [expr {0.28 + $lp + 0.435}]
    set out [expr {$right + 0.15}]
    set lane [expr {$out - 0.485}]
    set y_pf [expr {$y_pb + 0.53}]
    nturned 0.42 0.15 b $out
    pflat 0.42 $lp $right
    vwire m1 $lane 0.13 [expr {$y_n - 0.145}] [expr {$y_pb + 0.115}]
    stub $out [expr {$y_n + 0.22}] [expr {$y_pf + 0.13}]
    rect m1 [expr {$right - 0.115}] [expr {$y_pf - 0.13}] [expr {$out + 0.13}] [expr {$y_pf + 0.13}]
    stub $out [expr {$y_n - 0.22}] $vss_y
    stub [expr {$right - $lp - 0.29}] $y_pf $vdd_y
    end_cell $name [expr {$out + 0.49}] [list in $lane out $out]
}

# transmission gate
# the inner contacts give pin a, the outer ones wrap round the west side to pin b
proc cell_pass {name} {
    global y_n y_pb band_low band_high
    begin_cell $name
    set wrap 0.28
    set lane_n 0.72
    set x 1.205
    set lane_p 1.735
    set jog 0.8
    set top [expr {$y_pb + 0.49}]
    nturned 0.42 0.15 b $x
    pturned 0.42 0.2 t $x
    vwire m1 $lane_n 0.13 [expr {$y_n - 0.145}] $band_low
    vwire m1 $lane_p 0.13 $band_high [expr {$y_pb + 0.39}]
    stub $x [expr {$y_n + 0.22}] $y_pb
    rect m1 [expr {$x - 0.21}] [expr {$jog - 0.13}] [expr {$x + 0.21}] [expr {$y_n - 0.22}]
    hwire m1 $jog 0.13 [expr {$wrap - 0.13}] [expr {$x + 0.21}]
    vwire m1 $wrap 0.13 [expr {$jog - 0.13}] [expr {$top + 0.13}]
    hwire m1 $top 0.13 [expr {$wrap - 0.13}] [expr {$x + 0.13}]
    end_cell $name 2.02 [list b $wrap gn $lane_n a $x gp $lane_p]
    global cell_reach
    set cell_reach($name,gn) up
    set cell_reach($name,gp) down
}

# nfets in series on mid, which steps between the columns
proc cell_nand {name w} {
    global y_n y_pb vss_y vdd_y
    begin_cell $name
    set lane_a 0.28
    set xa_n [expr {$lane_a + $w / 2.0 + 0.275}]
    set xa_p [expr {$lane_a + $w / 2.0 + 0.32}]
    set xb_n [expr {$xa_n + $w + 0.8}]
    set lane_b [expr {$xb_n + $w / 2.0 + 0.275}]
    set xb_p [expr {$lane_b - $w / 2.0 - 0.32}]
    set out [expr {$lane_a + 0.485}]
    set east [expr {$lane_b - 0.485}]
    set mid [expr {($xa_n + $xb_n) / 2.0}]
    nturned $w 0.15 b $xa_n
    pturned $w 0.2 b $xa_p
    nturned $w 0.15 t $xb_n
    pturned $w 0.2 t $xb_p
    vwire m1 $lane_a 0.13 [expr {$y_n - 0.145}] [expr {$y_pb + 0.39}]
    vwire m1 $lane_b 0.13 [expr {$y_n - 0.145}] [expr {$y_pb + 0.39}]
    stub $out [expr {$y_n + 0.22}] $y_pb
    hwire m1 $y_pb 0.13 [expr {$out - 0.13}] [expr {$east + 0.13}]
    stub $out [expr {$y_pb + 0.49}] $vdd_y
    stub $east [expr {$y_pb + 0.49}] $vdd_y
    stub $east [expr {$y_n - 0.22}] $vss_y
    hwire m1 [expr {$y_n - 0.22}] 0.13 [expr {$xa_n - 0.13}] [expr {$mid + 0.13}]
    stub $mid [expr {$y_n - 0.35}] [expr {$y_n + 0.35}]
    hwire m1 [expr {$y_n + 0.22}] 0.13 [expr {$mid - 0.13}] [expr {$xb_n + 0.13}]
    end_cell $name [expr {$lane_b + 0.28}] [list a $lane_a b $lane_b out $out]
}

# pfets in series on mid, which steps between the columns
proc cell_nor {name wn wp} {
    global y_n y_pb vss_y vdd_y
    begin_cell $name
    set lane_a 0.28
    set xa_n [expr {$lane_a + $wn / 2.0 + 0.275}]
    set xa_p [expr {$lane_a + $wp / 2.0 + 0.32}]
    set xb_p [expr {$xa_p + $wp + 0.8}]
    set lane_b [expr {$xb_p + $wp / 2.0 + 0.32}]
    set xb_n [expr {$lane_b - $wn / 2.0 - 0.275}]
    set west [expr {$lane_a + 0.485}]
    set out [expr {$lane_b - 0.485}]
    set mid [expr {($xa_p + $xb_p) / 2.0}]
    set top [expr {$y_pb + 0.49}]
    nturned $wn 0.15 b $xa_n
    pturned $wp 0.2 b $xa_p
    nturned $wn 0.15 t $xb_n
    pturned $wp 0.2 t $xb_p
    vwire m1 $lane_a 0.13 [expr {$y_n - 0.145}] [expr {$y_pb + 0.39}]
    vwire m1 $lane_b 0.13 [expr {$y_n - 0.145}] [expr {$y_pb + 0.39}]
    stub $out [expr {$y_n + 0.22}] $y_pb
    hwire m1 [expr {$y_n + 0.22}] 0.13 [expr {$west - 0.13}] [expr {$out + 0.13}]
    stub $west [expr {$y_n - 0.22}] $vss_y
    stub $out [expr {$y_n - 0.22}] $vss_y
    stub $west $top $vdd_y
    hwire m1 $y_pb 0.13 [expr {$xa_p - 0.13}] [expr {$mid + 0.13}]
    stub $mid [expr {$y_pb - 0.13}] [expr {$top + 0.13}]
    hwire m1 $top 0.13 [expr {$mid - 0.13}] [expr {$xb_p + 0.13}]
    end_cell $name [expr {$lane_b + 0.28}] [list a $lane_a b $lane_b out $out]
}

# inverter over a flat tail nfet whose gate is tied to VDD
proc cell_starved_fall {name tail} {
    global y_n y_nh y_pb vss_y vdd_y
    begin_cell $name
    set lane 0.28
    set out 0.765
    set left 1.545
    set right [expr {$left + $tail + 0.29}]
    nturned 0.42 0.15 b $out
    pturned 0.42 0.2 b 0.81
    nflat 0.42 $tail $right
    vwire m1 $lane 0.13 [expr {$y_n - 0.145}] [expr {$y_pb + 0.39}]
    stub $out [expr {$y_n + 0.22}] $y_pb
    stub $out [expr {$y_pb + 0.49}] $vdd_y
    rect m1 [expr {$out - 0.13}] [expr {$y_nh - 0.02}] [expr {$left + 0.115}] [expr {$y_nh + 0.21}]
    stub $right $y_nh $vss_y
    stub [expr {$left + 0.145 + $tail / 2.0}] [expr {$y_nh + 0.37}] $vdd_y
    end_cell $name [expr {$right + 0.425}] [list in $lane out $out]
}

# inverter under a flat tail pfet whose gate is tied to VSS
proc cell_starved_rise {name tail} {
    global y_n y_pb vss_y vdd_y
    begin_cell $name
    set lane 0.28
    set out 0.765
    set left 1.545
    set right [expr {$left + $tail + 0.29}]
    nturned 0.42 0.15 b $out
    pturned 0.42 0.2 b 0.81
    pflat 0.42 $tail $right
    vwire m1 $lane 0.13 [expr {$y_n - 0.145}] [expr {$y_pb + 0.39}]
    stub $out [expr {$y_n + 0.22}] $y_pb
    stub $out [expr {$y_n - 0.22}] $vss_y
    rect m1 0.68 [expr {$y_pb + 0.4}] [expr {$left + 0.115}] [expr {$y_pb + 0.62}]
    stub $right [expr {$y_pb + 0.53}] $vdd_y
    stub [expr {$left + 0.145 + $tail / 2.0}] $vss_y [expr {$y_pb + 0.115}]
    end_cell $name [expr {$right + 0.425}] [list in $lane out $out]
}

proc track_y {track} {
    global track_first track_pitch
    return [expr {$track_first + $track * $track_pitch}]
}

# gates placed side by side in a composite cell, with its inner nets on the lowest tracks
proc cell_group {name parts inner outer} {
    global cell_width cell_pins cell_reach
    begin_cell $name
    set x 0
    foreach {part kind} $parts {
        box values 0 0 0 0
        getcell $kind 0 child 0 0 parent [um $x] 0
        set kind_of($part) $kind
        foreach {pin position} $cell_pins($kind) {
            set at($part.$pin) [expr {$x + $position}]
        }
        set x [expr {$x + $cell_width($kind)}]
    }
    set wires {}
    foreach {track points} $inner {
        set y [track_y $track]
        set xs {}
        foreach point $points {
            lappend xs $at($point)
            via1 $at($point) $y
        }
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.18}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.18}]
        hwire m2 $y 0.13 $x1 $x2
        lappend wires [list $track $x1 $x2]
    }
    set pins {}
    foreach {pin points} $outer {
        set xs {}
        set reaches {}
        foreach point $points {
            lappend xs $at($point)
            lassign [split $point .] part part_pin
            lappend reaches [reach $kind_of($part) $part_pin 0]
        }
        lappend pins $pin $xs
        set cell_reach($name,$pin) $reaches
    }
    end_cell $name $x $pins $wires
}

# gate kinds, sizes as in the schematic
cell_inv timing_inv 0.42 0.84
cell_inv timing_inv_wide 0.84 1.68
cell_inv timing_inv_strobe 0.84 0.84
cell_flat_inv timing_keeper 0.42 4 0.42 4
cell_flat_inv timing_chain 0.42 5.9 0.84 5.9
cell_flat_inv timing_read_delay 0.42 3 0.42 1
cell_delay_inv timing_delay_45 4.5
cell_delay_inv timing_delay_20 2
cell_delay_inv timing_delay_10 1
cell_pass timing_pass
cell_nand timing_nand 0.42
cell_nor timing_nor_168 0.42 1.68
cell_nor timing_nor_084 0.42 0.84
cell_nor timing_nor_042 0.42 0.42
cell_starved_fall timing_starved_fall 4.5
cell_starved_fall timing_chain_start 18
cell_starved_rise timing_starved_rise 6

# registers with their transmission gates in the middle, so that the clock pins of a
# register, or of a pair, sit within a few microns
cell_group timing_dff {
    slave_keeper timing_keeper slave_inv timing_inv master_keeper timing_keeper
    master_inv timing_inv master timing_pass slave timing_pass
} {
    0 {slave.a slave_inv.in slave_keeper.out}
    1 {master.a master_inv.in master_keeper.out}
    2 {master_inv.out master_keeper.in slave.b}
} {
    d {master.b} ck {master.gp slave.gn} ckb {master.gn slave.gp} q {slave_inv.out slave_keeper.in}
}

cell_group timing_dff_pair {
    west_slave_keeper timing_keeper west_slave_inv timing_inv
    west_master_keeper timing_keeper west_master_inv timing_inv
    west_master timing_pass west_slave timing_pass
    east_slave timing_pass east_master timing_pass
    east_master_inv timing_inv east_master_keeper timing_keeper
    east_slave_inv timing_inv east_slave_keeper timing_keeper
} {
    0 {west_slave.a west_slave_inv.in west_slave_keeper.out}
    1 {west_master.a west_master_inv.in west_master_keeper.out}
    2 {west_master_inv.out west_master_keeper.in west_slave.b}
    0 {east_slave.b east_slave_inv.in east_slave_keeper.out}
    1 {east_master.a east_master_inv.in east_master_keeper.out}
    2 {east_master_inv.out east_master_keeper.in east_slave.a}
} {
    d_west {west_master.b} q_west {west_slave_inv.out west_slave_keeper.in}
    d_east {east_master.b} q_east {east_slave_inv.out east_slave_keeper.in}
    ck {west_master.gp west_slave.gn east_slave.gn east_master.gp}
    ckb {west_master.gn west_slave.gp east_slave.gp east_master.gn}
}

cell_group timing_latch {
    pass timing_pass inv timing_inv keeper timing_keeper
} {
    0 {pass.a inv.in keeper.out}
} {
    d {pass.b} en {pass.gn} enb {pass.gp} q {inv.out keeper.in}
}

# rows, west to east, with the nets on each gate's pins
# The registers' transmission gates are stacked in one column, so the clock runs up a single
# metal3 column with a few microns of metal2 in each row. Its other loads, the start delay and
# the strobe gates, follow the clock buffer in row 3. The start delay and the chain run east
# in row 3 and turn down at XC, and the pulse, INIT and RP gates of the data channel run east
# in row 2 from under XCD2. The latches and the replica channel sit under the pulse gate.
set rows {
    {
        XRWE_RWP timing_dff_pair {d_west wle_in q_west wle_b d_east wlp_in q_east wlp_b ck clock ckb clock_b}
        XINWE timing_inv {in WLEI out wle_in}
        XINWP timing_inv {in WLPI out wlp_in}
        XWE timing_inv {in wle_b out WLE}
        XWP timing_inv_wide {in wlp_b out WLP}
        XENR0 timing_inv {in strobe_replica out strobe_replica_b}
        XENR1 timing_inv {in strobe_replica_b out ENR}
        XPH timing_nand {a pulse b hold_b out pulse_replica_b}
        XINR timing_nand {a act_replica_late b pulse_replica_b out init_replica_n}
        XINR1 timing_inv {in init_replica_n out init_replica_b}
        XINR2 timing_inv {in init_replica_b out INITR}
        XRDR0 timing_starved_rise {in INITR out init_replica_d0}
        XRDR1 timing_read_delay {in init_replica_d0 out init_replica_late}
        XRPR timing_nor_084 {a INITR b init_replica_late out RPR}
    }
    {
        XRAR_RHR timing_dff_pair {d_west act_replica_in q_west act_replica_b d_east hold_in q_east hold_b ck clock ckb clock_b}
        XLAR timing_latch {d act_replica_b q act_replica_late en pulse enb pulse_b}
        XLAD timing_latch {d act_data_b q act_data_late en pulse enb pulse_b}
        XINAR timing_inv {in ACTR out act_replica_in}
        XINHR timing_inv {in HOLDR out hold_in}
        XINAD timing_inv {in ACTD out act_data_in}
        XINSD timing_inv {in STBD out stb_data_in}
        XINSR timing_inv {in STBR out stb_replica_in}
        XINT0 timing_inv {in TRIM0 out TB0}
        XINT1 timing_inv {in TRIM1 out TB1}
        XINT2 timing_inv {in TRIM2 out TB2}
        XINT3 timing_inv {in TRIM3 out TB3}
    }
    {
        XRSD_RSR timing_dff_pair {d_west stb_data_in q_west stb_data_b d_east stb_replica_in q_east stb_replica_b ck clock ckb clock_b}
        XEN0 timing_inv {in strobe_data out strobe_data_b}
        XEN1 timing_inv_strobe {in strobe_data_b out END}
        XP timing_nor_168 {a start_b b chain_d out pulse}
        XPB timing_inv {in pulse out pulse_b}
        XIND timing_nand {a act_data_late b pulse_b out init_data_n}
        XIND1 timing_inv {in init_data_n out init_data_b}
        XIND2 timing_inv_wide {in init_data_b out INITD}
        XD timing_inv {in chain_c out chain_d}
        XRDD0 timing_starved_rise {in INITD out init_data_d0}
        XRDD1 timing_read_delay {in init_data_d0 out init_data_late}
        XRPD timing_nor_168 {a INITD b init_data_late out RPD}
        XINPD timing_inv {in PDM out PDB}
    }
    {
        XRAD timing_dff {d act_data_in q act_data_b ck clock ckb clock_b}
        XCLK0 timing_inv {in CLK out clock_b}
        XCLK1 timing_inv {in clock_b out clock}
        XEND timing_nor_042 {a stb_data_b b clock out strobe_data}
        XENR timing_nor_042 {a stb_replica_b b clock out strobe_replica}
        XCD0 timing_starved_fall {in clock out clock_d0}
        XCD1 timing_delay_45 {in clock_d0 out clock_d1}
        XCD2 timing_delay_20 {in clock_d1 out start_b}
        XCD3 timing_delay_10 {in start_b out start}
        XB timing_chain {in chain_a out chain_b}
        XC timing_inv {in chain_b out chain_c}
        XA timing_chain_start {in start out chain_a}
    }
}

# pins at the edges
# The east outputs run at the heights of the core's lines, INIT, RPI and EN of the replica
# slice in row 0 and the TB lines in row 1.
set top_pins {CLK ACTD STBD ACTR HOLDR STBR WLEI WLPI PDM TRIM0 TRIM1 TRIM2 TRIM3 INITD RPD END PDB}
set bottom_pins {WLE WLP}
array set east_pins {
    INITR {0 4.2} RPR {0 3.75} ENR {0 6.0}
    TB0 {1 15.6} TB1 {1 16.0} TB2 {1 16.4} TB3 {1 16.8}
}

# placement
load vicra_timing_draft
set row_count [llength $rows]
set x_first 1.6
set width 0
set row 0
foreach gates $rows {
    set base [expr {$row * $row_pitch}]
    set x $x_first
    foreach {name kind nets} $gates {
        box values 0 0 0 0
        getcell $kind 0 child 0 0 parent [um $x] [um $base]
        foreach {pin net} $nets {
            set index 0
            foreach position [dict get $cell_pins($kind) $pin] {
                lappend pins($net) [list $row [expr {$x + $position}] [reach $kind $pin $index]]
                incr index
            }
        }
        foreach wire $cell_wires($kind) {
            lassign $wire track x1 x2
            lappend taken($row) [list {} [track_y $track] [expr {$x + $x1}] [expr {$x + $x2}]]
        }
        set x [expr {$x + $cell_width($kind)}]
    }
    set width [expr {max($width, $x + 0.3)}]
    incr row
}
set height [expr {($row_count - 1) * $row_pitch + $well_top}]

# wells, taps, rails and the supply straps on the west side
for {set row 0} {$row < $row_count} {incr row} {
    set base [expr {$row * $row_pitch}]
    rect nwell 0 [expr {$base + $well_bottom}] $width [expr {$base + $well_top}]
    taprow ptap psc [expr {$base + 0.29}] 0.3 [expr {$width - 0.3}]
    taprow ntap nsc [expr {$base + $vdd_y}] 0.3 [expr {$width - 0.3}]
    hwire m1 [expr {$base + $vss_y}] 0.24 0 $width
    hwire m1 [expr {$base + $vdd_y}] 0.24 0 $width
    foreach {x y} [list 0.5 [expr {$base + $vss_y}] 1.2 [expr {$base + $vdd_y}]] {
        via1 $x $y
        via2 $x $y
    }
}
vwire m3 0.5 0.2 0 $height
vwire m3 1.2 0.2 0 $height

# columns for the nets that change rows or leave at the top or bottom edge
# each takes the free metal3 column nearest the middle of its pins
set column_first 2.0
set column_pitch 0.66
set column_count [expr {int(($width - 0.3 - $column_first) / $column_pitch) + 1}]
set vertical_nets {}
foreach net [lsort [array names pins]] {
    set net_rows [lsort -unique -integer [lmap pin $pins($net) {lindex $pin 0}]]
    set low [lindex $net_rows 0]
    set high [lindex $net_rows end]
    if {$net in $top_pins} {
        set high $row_count
    }
    if {$net in $bottom_pins} {
        set low -1
    }
    if {$low != $high} {
        set xs [lmap pin $pins($net) {lindex $pin 1}]
        set middle [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}]
        lappend vertical_nets [list $net $low $high $middle]
    }
}
for {set column 0} {$column < $column_count} {incr column} {
    set column_use($column) {}
}

# nets that switch in every read keep the columns beside them empty, and most of them the
# tracks too; the latches' row has no tracks to spare for the pulse lines
set spaced_tracks {
    clock clock_b clock_d0 clock_d1 start_b start chain_a chain_b chain_c chain_d
    init_data_n init_data_b INITD init_data_d0 init_data_late RPD strobe_data strobe_data_b END
}
set spaced [concat $spaced_tracks {pulse pulse_b pulse_replica_b}]

proc column_free {column low high quiet} {
    global column_use column_count
    foreach neighbour [list [expr {$column - 1}] $column [expr {$column + 1}]] {
        if {$neighbour < 0 || $neighbour >= $column_count} {
            continue
        }
        foreach span $column_use($neighbour) {
            lassign $span other_low other_high other_quiet
            if {$low <= $other_high && $other_low <= $high
                    && ($neighbour == $column || $quiet || $other_quiet)} {
                return 0
            }
        }
    }
    return 1
}
foreach entry [lsort -integer -decreasing -index 4 [lmap entry $vertical_nets {linsert $entry end [expr {[lindex $entry 2] - [lindex $entry 1]}]}]] {
    lassign $entry net low high middle
    set best -1
    for {set column 0} {$column < $column_count} {incr column} {
        set free [column_free $column $low $high [expr {$net in $spaced}]]
        set x [expr {$column_first + $column * $column_pitch}]
        if {$free && ($best < 0 || abs($x - $middle) < abs($best_x - $middle))} {
            set best $column
            set best_x $x
        }
    }
    if {$best < 0} {
        error "no metal3 column for $net"
    }
    lappend column_use($best) [list $low $high [expr {$net in $spaced}]]
    set vertical($net) $best_x
}

# tracks
# each net takes the lowest free track of its row, from the west
proc clash {net y x1 x2 placed} {
    global spaced_tracks
    foreach other $placed {
        lassign $other other_net other_y other_x1 other_x2
        set gap [expr {$net in $spaced_tracks || $other_net in $spaced_tracks ? 0.899 : 0.449}]
        if {abs($y - $other_y) < $gap && $x1 < $other_x2 + 0.15 && $other_x1 < $x2 + 0.15} {
            return 1
        }
    }
    return 0
}

for {set row 0} {$row < $row_count} {incr row} {
    set base [expr {$row * $row_pitch}]
    set placed {}
    if {[info exists taken($row)]} {
        set placed $taken($row)
    }
    set fixed {}
    set free {}
    foreach net [lsort [array names pins]] {
        set xs {}
        foreach pin $pins($net) {
            if {[lindex $pin 0] == $row} {
                lappend xs [lindex $pin 1]
            }
        }
        if {![llength $xs]} {
            continue
        }
        if {[info exists vertical($net)]} {
            lappend xs $vertical($net)
        }
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.19}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.19}]
        if {[info exists east_pins($net)]} {
            lappend fixed [list $net [expr {[lindex $east_pins($net) 1] - $base}] $x1 $width]
        } else {
            lappend free [list $net $x1 $x2]
        }
    }
    set placed [concat $placed $fixed]
    foreach wire [lsort -real -index 1 $free] {
        lassign $wire net x1 x2
        for {set track 0} {$track < $tracks} {incr track} {
            if {![clash $net [track_y $track] $x1 $x2 $placed]} {
                break
            }
        }
        if {$track == $tracks} {
            error "row $row: no track for $net"
        }
        lappend placed [list $net [track_y $track] $x1 $x2]
    }
    foreach wire $placed {
        lassign $wire net y x1 x2
        if {$net eq {}} {
            continue
        }
        set y [expr {$base + $y}]
        hwire m2 $y 0.13 $x1 $x2
        foreach pin $pins($net) {
            lassign $pin pin_row pin_x pin_reach
            if {$pin_row == $row} {
                via1 $pin_x $y
                if {$pin_reach eq "up"} {
                    vwire m1 $pin_x 0.13 [expr {$base + $band_low}] $y
                } elseif {$pin_reach eq "down"} {
                    vwire m1 $pin_x 0.13 $y [expr {$base + $band_high}]
                }
            }
        }
        if {[info exists vertical($net)]} {
            via2 $vertical($net) $y
            lappend landing($net) $y
        }
    }
}

foreach net [array names vertical] {
    set y1 [expr {[tcl::mathfunc::min {*}$landing($net)] - 0.19}]
    set y2 [expr {[tcl::mathfunc::max {*}$landing($net)] + 0.19}]
    if {$net in $top_pins} {
        set y2 $height
    }
    if {$net in $bottom_pins} {
        set y1 0
    }
    vwire m3 $vertical($net) 0.165 $y1 $y2
}

# flatten and label
flatten vicra_timing
load vicra_timing


set ports {
    CLK ACTD STBD ACTR HOLDR STBR WLEI WLPI PDM TRIM0 TRIM1 TRIM2 TRIM3
    INITD RPD END INITR RPR ENR WLE WLP TB0 TB1 TB2 TB3 PDB VDD VSS
}
# the pin list for the macro script, with each pin's centre
set report [open $output/vicra_timing_pins.txt w]
puts $report [format "vicra_timing %.3f x %.3f um" $width $height]
set index 1
foreach name $ports {
    if {$name in $top_pins} {
        set x $vertical($name)
        pin $name $index m3 [expr {$x - 0.165}] [expr {$height - 0.5}] [expr {$x + 0.165}] $height
        puts $report [format "%-6s metal3 top   %8.3f %8.3f" $name $x $height]
    } elseif {$name in $bottom_pins} {
        set x $vertical($name)
        pin $name $index m3 [expr {$x - 0.165}] 0 [expr {$x + 0.165}] 0.5
        puts $report [format "%-6s metal3 bottom %7.3f %8.3f" $name $x 0]
    } elseif {[info exists east_pins($name)]} {
        set y [lindex $east_pins($name) 1]
        pin $name $index m2 [expr {$width - 0.5}] [expr {$y - 0.13}] $width [expr {$y + 0.13}]
        puts $report [format "%-6s metal2 east  %8.3f %8.3f" $name $width $y]
    } elseif {$name eq "VDD"} {
        pin VDD $index m1 [expr {$width - 0.5}] [expr {$vdd_y - 0.24}] $width [expr {$vdd_y + 0.24}]
        puts $report [format "%-6s metal1 east  %8.3f %8.3f" $name $width $vdd_y]
    } else {
        pin VSS $index m1 [expr {$width - 0.5}] 0 $width 0.48
        puts $report [format "%-6s metal1 east  %8.3f %8.3f" $name $width $vss_y]
    }
    incr index
}
close $report

gds write $output/vicra_timing.gds
save $output/vicra_timing.mag
quit -noprompt
