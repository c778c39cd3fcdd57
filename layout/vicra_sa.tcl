# the replica variant has the larger C_R, and its channel lines end short of the east
# edge, so that they are cut from the data lines of the slice that abuts it
if {![info exists slice]} {
    set slice vicra_sa
}
set variants {
    vicra_sa {cap_size 6 cut 0}
    vicra_sa_replica {cap_size 7.75 cut 0.3}
}
dict with variants $slice {}

set height 17.1
set well_bottom 4.6
set output build/layout
file mkdir $output

source layout/draw.tcl

set west {topc 0 botc 1}
set east {topc 1 botc 0}
device sa_pfet_042_020_west pfet_01v8 [dict merge {w 0.42 l 0.2} $west]
device sa_pfet_042_020_east pfet_01v8 [dict merge {w 0.42 l 0.2} $east]
device sa_pfet_042_060_west pfet_01v8 [dict merge {w 0.42 l 0.6} $west]
device sa_pfet_042_060_east pfet_01v8 [dict merge {w 0.42 l 0.6} $east]
device sa_pfet_084_020_west pfet_01v8 [dict merge {w 0.84 l 0.2} $west]
device sa_nfet_042_015_west nfet_01v8 [dict merge {w 0.42 l 0.15} $west]
device sa_nfet_042_015_east nfet_01v8 [dict merge {w 0.42 l 0.15} $east]
device sa_nfet_042_050_west nfet_01v8 [dict merge {w 0.42 l 0.5} $west]
device sa_nfet_042_050_east nfet_01v8 [dict merge {w 0.42 l 0.5} $east]
device sa_nfet_100_015_west nfet_01v8 [dict merge {w 1 l 0.15} $west]
device sa_nfet_042_100_west nfet_01v8 [dict merge {w 0.42 l 1} $west]
device sa_unit pfet_01v8 {w 1 l 2 topc 0 botc 0}
device sa_capacitor cap_mim_m3_1 [list w $cap_size l $cap_size]

load ${slice}_draft

# column places, and the width that the capacitor sets
set x_q 1.2
set x_y 2.9
set x_z 4.6
set x_gate 6.3
set x_enable 7.8
set x_sense 9.5
set x_inv1 11.2
set x_keep 13.0
set x_bl 12.2
set y_cap 4.7

# the kit's mim cell: bottom plate cap_size + 1.86 wide and cap_size + 0.4 high, its
# contact on the east side, and the top plate's metal4 starting 0.535 um west of the middle
set cap_half [expr {$cap_size / 2 + 0.93}]
set x_cap [expr {$x_bl + 1.5 + $cap_half}]
set x_drive [expr {$x_cap + $cap_half + 1.1}]
set x_rp [expr {$x_drive + 1.7}]
set width [expr {$x_rp + 1.18}]

# wells, taps and rails
rect nwell 0 $well_bottom $width $height
set vss_top 0.48
set vdd_bottom 8.96
set vdd_top 9.44
taprow ptap psc 0.29 0.3 [expr {$width - 0.3}]
taprow ntap nsc 9.2 0.3 [expr {$width - 0.3}]
hwire m1 [expr {$vss_top / 2}] 0.24 0 $width
hwire m1 [expr {($vdd_bottom + $vdd_top) / 2}] 0.24 0 $width

# shared lines
array set line {
    EN 6.0 INIT 4.2 RPI 3.75 PBIAS 10.95
    TB0 15.6 TB1 16.0 TB2 16.4 TB3 16.8
}
foreach name [array names line] {
    set end $width
    if {$name in {RPI INIT EN}} {
        set end [expr {$width - $cut}]
    }
    hwire m2 $line($name) 0.13 0 $end
}

# logic columns
# each column holds a pfet over an nfet, drains facing each other across the well edge
set prow 6.79
set nrow 2.475
set pdrain 6.545
set ndrain 2.695
set ptop 7.035
set nbottom 2.255
set track_high 5.55
set track_bl 5.1
set track_low 3.3
set jog 4.2
set jog_kg 6.0
set enb_y 4.65

# inv2, output q
place sa_pfet_042_020_west $x_q $prow
place sa_nfet_042_015_west $x_q $nrow
rect m1 [expr {$x_q - 0.645}] $nrow [expr {$x_q - 0.37}] $prow
stub $x_q $ndrain $pdrain
stub $x_q $ptop $vdd_bottom
stub $x_q $nbottom $vss_top

# inv3, x to y
place sa_pfet_042_020_west $x_y $prow
place sa_nfet_042_015_west $x_y $nrow
rect m1 [expr {$x_y - 0.645}] $nrow [expr {$x_y - 0.37}] $prow
stub $x_y $ndrain $pdrain
stub $x_y $ptop $vdd_bottom
stub $x_y $nbottom $vss_top

# inv4, y to z
place sa_pfet_042_020_west $x_z $prow
place sa_nfet_042_015_west $x_z $nrow
rect m1 [expr {$x_z - 0.645}] $nrow [expr {$x_z - 0.37}] $prow
stub $x_z $ndrain $pdrain
stub $x_z $ptop $vdd_bottom
stub $x_z $nbottom $vss_top
rect m1 [expr {$x_y - 0.13}] [expr {$jog - 0.13}] [expr {$x_z - 0.37}] [expr {$jog + 0.13}]

# transmission gate s
# x is the inner node, z wraps round the west side from the outer contacts
place sa_pfet_042_020_east $x_gate $prow
place sa_nfet_042_015_east $x_gate $nrow
stub $x_gate $ndrain $pdrain
rect m1 [expr {$x_gate - 0.645}] [expr {$nbottom - 0.115}] [expr {$x_gate - 0.37}] [expr {$ptop + 0.115}]
rect m1 [expr {$x_gate - 0.645}] [expr {$ptop - 0.115}] $x_gate [expr {$ptop + 0.115}]
rect m1 [expr {$x_gate - 0.645}] [expr {$nbottom - 0.115}] $x_gate [expr {$nbottom + 0.115}]
rect m1 [expr {$x_z - 0.13}] [expr {$jog - 0.13}] [expr {$x_gate - 0.37}] [expr {$jog + 0.13}]
rect m1 [expr {$x_gate + 0.37}] [expr {$line(EN) - 0.18}] [expr {$x_gate + 0.645}] $prow
rect m1 [expr {$x_gate + 0.37}] $nrow [expr {$x_gate + 0.645}] [expr {$enb_y + 0.18}]
via1 [expr {$x_gate + 0.51}] $line(EN)
via1 [expr {$x_gate + 0.51}] $enb_y

# enable inverter, en to enb
# its gate lane also carries en down to m5
place sa_pfet_042_020_east $x_enable $prow
place sa_nfet_042_015_east $x_enable $nrow
rect m1 [expr {$x_enable + 0.37}] $nrow [expr {$x_enable + 0.645}] $prow
stub $x_enable $ndrain $pdrain
stub $x_enable $ptop $vdd_bottom
stub $x_enable $nbottom $vss_top
via1 [expr {$x_enable + 0.51}] $line(EN)
via1 $x_enable $enb_y
hwire m2 $enb_y 0.13 [expr {$x_gate + 0.33}] [expr {$x_sense - 0.35}]

# clocked sensing inverter, m3 and m4 over m5 and m6
place sa_pfet_042_060_east $x_sense 8.07
place sa_pfet_042_020_west $x_sense $prow
place sa_nfet_042_015_west $x_sense $nrow
place sa_nfet_042_050_east $x_sense 1.3
stub $x_sense $ndrain $pdrain
rect m1 [expr {$x_sense - 0.21}] [expr {$ptop - 0.115}] [expr {$x_sense + 0.21}] 7.74
rect m1 [expr {$x_sense - 0.21}] 1.58 [expr {$x_sense + 0.21}] [expr {$nbottom + 0.115}]
stub $x_sense 8.515 $vdd_bottom
stub $x_sense 0.905 $vss_top
rect m1 [expr {$x_sense + 0.37}] 1.3 [expr {$x_sense + 0.645}] 8.07
rect m1 [expr {$x_sense - 0.645}] [expr {$enb_y - 0.18}] [expr {$x_sense - 0.415}] $prow
via1 [expr {$x_sense - 0.53}] $enb_y
rect m1 [expr {$x_enable + 0.37}] [expr {$nrow - 0.115}] [expr {$x_sense - 0.37}] [expr {$nrow + 0.115}]

# inv1 of the keeper, bl to kg
place sa_pfet_042_060_west $x_inv1 6.99
place sa_nfet_042_050_west $x_inv1 2.3
rect m1 [expr {$x_inv1 - 0.645}] 2.3 [expr {$x_inv1 - 0.37}] 6.99
stub $x_inv1 $ndrain $pdrain
stub $x_inv1 7.435 $vdd_bottom
stub $x_inv1 1.905 $vss_top
rect m1 [expr {$x_sense + 0.37}] [expr {$track_bl - 0.13}] [expr {$x_inv1 - 0.37}] [expr {$track_bl + 0.13}]

# keeper m2 over the reset device mn, drains on bl
place sa_pfet_042_020_west $x_keep $prow
place sa_nfet_100_015_west $x_keep $nrow
stub $x_keep $ndrain $pdrain
stub $x_keep $nbottom $vss_top
rect m1 [expr {$x_keep - 0.645}] [expr {$jog_kg - 0.13}] [expr {$x_keep - 0.415}] $prow
rect m1 [expr {$x_inv1 - 0.13}] [expr {$jog_kg - 0.13}] [expr {$x_keep - 0.415}] [expr {$jog_kg + 0.13}]
rect m1 [expr {$x_keep - 0.89}] $nrow [expr {$x_keep - 0.66}] [expr {$line(INIT) + 0.18}]
via1 [expr {$x_keep - 0.775}] $line(INIT)
via1 $x_keep $ptop

# bit line
hwire m2 $track_bl 0.13 [expr {$x_inv1 - 0.69}] [expr {$x_keep + 0.18}]
via1 [expr {$x_inv1 - 0.51}] $track_bl
via1 $x_keep $track_bl
rect m3 [expr {$x_bl - 0.3}] [expr {$track_bl - 0.3}] [expr {$x_bl + 0.3}] [expr {$track_bl + 0.3}]
via2 $x_bl $track_bl
via3 $x_bl $track_bl
rect m4 [expr {$x_bl - 0.3}] 0 [expr {$x_bl + 0.3}] [expr {$track_bl + 0.3}]
rect m4 [expr {$x_bl - 0.3}] [expr {$track_bl - 0.3}] [expr {$x_cap - $cap_size / 2 - 0.2}] [expr {$track_bl + 0.3}]

# reading capacitor, bottom plate contact on the east side toward the rp driver
place sa_capacitor $x_cap $y_cap 0

# rp driver p2 and n2
# the gate lane steps east halfway down, since the wide pfet puts its contact further out
place sa_pfet_084_020_west $x_drive $prow
place sa_nfet_042_100_west $x_drive 2.05
stub $x_drive $ndrain $pdrain
stub $x_drive $ptop $vdd_bottom
stub $x_drive 1.405 $vss_top
rect m1 [expr {$x_drive - 0.855}] 4.8 [expr {$x_drive - 0.625}] [expr {$prow + 0.145}]
rect m1 [expr {$x_drive - 0.855}] 4.8 [expr {$x_drive - 0.37}] 5.06
rect m1 [expr {$x_drive - 0.6}] 1.57 [expr {$x_drive - 0.37}] 5.06
via1 $x_drive $track_low
via2 $x_drive $track_low
rect m3 [expr {$x_cap + $cap_half - 0.1}] [expr {$track_low - 0.19}] [expr {$x_drive + 0.165}] [expr {$track_low + 0.19}]

# rp driver input inverter p1 and n1
# rpb shares the high track with x, which ends west of the capacitor
place sa_pfet_042_020_west $x_rp $prow
place sa_nfet_042_015_west $x_rp $nrow
rect m1 [expr {$x_rp - 0.645}] $nrow [expr {$x_rp - 0.37}] $prow
stub $x_rp $ndrain $pdrain
stub $x_rp $ptop $vdd_bottom
stub $x_rp $nbottom $vss_top
via1 [expr {$x_rp - 0.51}] $line(RPI)
hwire m2 $track_high 0.13 [expr {$x_drive - 0.92}] [expr {$x_rp + 0.18}]
via1 [expr {$x_drive - 0.74}] $track_high
via1 $x_rp $track_high

# x, from the latch to its loads
hwire m2 $track_high 0.13 [expr {$x_q - 0.71}] [expr {$x_sense + 0.18}]
via1 [expr {$x_q - 0.51}] $track_high
via1 [expr {$x_y - 0.51}] $track_high
via1 $x_gate $track_high
via1 $x_sense $track_high

# q leaves at the top edge on metal3
via1 $x_q $track_low
via2 $x_q $track_low
vwire m3 $x_q 0.165 $track_low $height

# current dac
# units 1 to 15 in the order below, with a dummy unit at each end; the numbers are the
# groups 0 to 3 of 1, 2, 4 and 8 units, mirrored about group 0 in the centre
set order {3 2 3 1 3 2 3 0 3 2 3 1 3 2 3}
set unit_y 10.95
set unit_pitch 1.45
set dummy_left 1.17
set first_unit [expr {$dummy_left + $unit_pitch}]
set last_unit [expr {$first_unit + 14 * $unit_pitch}]
set dummy_right [expr {$last_unit + $unit_pitch}]
set drain_y 12.095
set source_y 9.805
set group_y {12.55 12.95 13.35 13.75}

for {set i -1} {$i <= 15} {incr i} {
    place sa_unit [expr {$first_unit + $i * $unit_pitch}] $unit_y
}

# sources to vdd, gates joined in poly and taken to pbias beyond the dummies
for {set i -1} {$i <= 15} {incr i} {
    set x [expr {$first_unit + $i * $unit_pitch}]
    stub $x $source_y $vdd_bottom
    if {$i < 15} {
        rect poly [expr {$x + 0.55}] [expr {$unit_y - 1.0}] [expr {$x + $unit_pitch - 0.55}] [expr {$unit_y + 1.0}]
    }
}
polycontact [expr {$dummy_left - 0.9}] $unit_y
polycontact [expr {$dummy_right + 0.9}] $unit_y
rect poly [expr {$dummy_left - 0.9}] [expr {$unit_y - 0.165}] [expr {$dummy_left - 0.55}] [expr {$unit_y + 0.165}]
rect poly [expr {$dummy_right + 0.55}] [expr {$unit_y - 0.165}] [expr {$dummy_right + 0.9}] [expr {$unit_y + 0.165}]

# dummy drains on their sources, so they conduct nothing
foreach x [list $dummy_left $dummy_right] {
    stub $x $source_y $drain_y
}

# group lines
foreach y $group_y {
    hwire m2 $y 0.13 [expr {$first_unit - 0.3}] [expr {$last_unit + 0.3}]
}
for {set i 0} {$i < 15} {incr i} {
    set x [expr {$first_unit + $i * $unit_pitch}]
    set y [lindex $group_y [lindex $order $i]]
    stub $x $drain_y [expr {$y + 0.18}]
    via1 $x $y
}

# switches s0 to s3, between the middle units
set switch_y 14.4
set limit_y 15.15
hwire m2 $limit_y 0.14 [expr {$first_unit + 5.2 * $unit_pitch}] [expr {$first_unit + 8.8 * $unit_pitch}]
for {set k 0} {$k < 4} {incr k} {
    set x [expr {$first_unit + (5.5 + $k) * $unit_pitch}]
    place sa_pfet_042_020_west $x $switch_y
    set y [lindex $group_y $k]
    stub $x [expr {$switch_y - 0.245}] [expr {$y - 0.18}]
    via1 $x $y
    stub $x [expr {$switch_y + 0.245}] [expr {$limit_y + 0.18}]
    via1 $x $limit_y
    set tb $line(TB$k)
    rect m1 [expr {$x - 0.645}] $switch_y [expr {$x - 0.415}] [expr {$tb + 0.18}]
    via1 [expr {$x - 0.53}] $tb
}

# lim down to the keeper
# metal3 stops above the capacitor, whose bottom plate wants 1.2 um from other metal3
set lim_turn 10.1
vwire m3 $x_keep 0.165 $lim_turn $limit_y
via2 $x_keep $limit_y
via2 $x_keep $lim_turn
vwire m2 $x_keep 0.13 $ptop $lim_turn

# flatten and label
flatten $slice
load $slice

pin BL 1 m4 [expr {$x_bl - 0.3}] 0 [expr {$x_bl + 0.3}] 0.5
pin RPI 2 m2 0 [expr {$line(RPI) - 0.13}] 0.5 [expr {$line(RPI) + 0.13}]
pin INIT 3 m2 0 [expr {$line(INIT) - 0.13}] 0.5 [expr {$line(INIT) + 0.13}]
pin EN 4 m2 0 [expr {$line(EN) - 0.13}] 0.5 [expr {$line(EN) + 0.13}]
pin PBIAS 5 m2 0 [expr {$line(PBIAS) - 0.13}] 0.5 [expr {$line(PBIAS) + 0.13}]
for {set k 0} {$k < 4} {incr k} {
    pin TB$k [expr {6 + $k}] m2 0 [expr {$line(TB$k) - 0.13}] 0.5 [expr {$line(TB$k) + 0.13}]
}
pin Q 10 m3 [expr {$x_q - 0.165}] [expr {$height - 0.5}] [expr {$x_q + 0.165}] $height
pin VDD 11 m1 0 $vdd_bottom 0.5 $vdd_top
pin VSS 12 m1 0 0 0.5 $vss_top

gds write $output/$slice.gds
save $output/$slice.mag
quit -noprompt
