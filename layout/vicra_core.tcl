set height 17.1
set well_bottom 4.6
set output build/layout
addpath $output

source layout/draw.tcl

device core_unit pfet_01v8 {w 1 l 2 topc 0 botc 0}
device core_pfet_042_100_west pfet_01v8 {w 0.42 l 1 topc 0 botc 1}
load vicra_core_draft

set vss_top 0.48
set vdd_bottom 8.96
set vdd_top 9.44
array set line {
    EN 6.0 INIT 4.2 RPI 3.75 PBIAS 10.95
    TB0 15.6 TB1 16.0 TB2 16.4 TB3 16.8
}

# rails, wells, taps and the lines that a strip carries through
proc strip {x1 x2} {
    global height well_bottom vss_top vdd_bottom vdd_top line
    rect nwell $x1 $well_bottom $x2 $height
    taprow ptap psc 0.29 [expr {$x1 + 0.3}] [expr {$x2 - 0.3}]
    taprow ntap nsc 9.2 [expr {$x1 + 0.3}] [expr {$x2 - 0.3}]
    hwire m1 [expr {$vss_top / 2}] 0.24 $x1 $x2
    hwire m1 [expr {($vdd_bottom + $vdd_top) / 2}] 0.24 $x1 $x2
    foreach name [array names line] {
        hwire m2 $line($name) 0.13 $x1 $x2
    }
}

# floorplan, west to east
set slice_width 25.54
set replica_width 27.29
set feed_width 2.6
set bias_width 5.24
set x_feed $replica_width
for {set k 0} {$k < 4} {incr k} {
    set x_slice($k) [expr {$x_feed + $feed_width + $k * $slice_width}]
}
set x_bias [expr {$x_slice(3) + $slice_width}]
for {set k 4} {$k < 8} {incr k} {
    set x_slice($k) [expr {$x_bias + $bias_width + ($k - 4) * $slice_width}]
}

# slices
box values 0 0 0 0
getcell vicra_sa_replica child 0 0 parent 0 0
for {set k 0} {$k < 8} {incr k} {
    box values 0 0 0 0
    getcell vicra_sa child 0 0 parent [um $x_slice($k)] 0
}

# feed strip
# the data lines start at the strip's west edge, so they stay cut from the replica's,
# which end 0.3 um short of the replica slice's east edge
strip $x_feed [expr {$x_feed + $feed_width}]
set x_feed_line(END) [expr {$x_feed + 0.6}]
set x_feed_line(INITD) [expr {$x_feed + 1.3}]
set x_feed_line(RPD) [expr {$x_feed + 2.0}]
foreach {pin name} {END EN INITD INIT RPD RPI} {
    via2 $x_feed_line($pin) $line($name)
    vwire m3 $x_feed_line($pin) 0.165 $line($name) $height
}

# bias strip
# the reference unit sits between two dummies at the dac units' pitch and height, on
# poly of its own, with its drain and gate on pbias
strip $x_bias [expr {$x_bias + $bias_width}]
set unit_y 10.95
set unit_pitch 1.45
set source_y 9.805
set drain_y 12.095
set x_reference [expr {$x_bias + $bias_width / 2}]
set x_dummy_left [expr {$x_reference - $unit_pitch}]
set x_dummy_right [expr {$x_reference + $unit_pitch}]
foreach x [list $x_dummy_left $x_reference $x_dummy_right] {
    place core_unit $x $unit_y
    stub $x $source_y $vdd_bottom
}
foreach x [list $x_dummy_left $x_reference] {
    rect poly [expr {$x + 0.55}] [expr {$unit_y - 1.0}] [expr {$x + $unit_pitch - 0.55}] [expr {$unit_y + 1.0}]
}
polycontact [expr {$x_dummy_left - 0.9}] $unit_y
polycontact [expr {$x_dummy_right + 0.9}] $unit_y
rect poly [expr {$x_dummy_left - 0.9}] [expr {$unit_y - 0.165}] [expr {$x_dummy_left - 0.55}] [expr {$unit_y + 0.165}]
rect poly [expr {$x_dummy_right + 0.55}] [expr {$unit_y - 0.165}] [expr {$x_dummy_right + 0.9}] [expr {$unit_y + 0.165}]
foreach x [list $x_dummy_left $x_dummy_right] {
    stub $x $source_y $drain_y
}
stub $x_reference $unit_y $drain_y
via1 $x_reference $unit_y

# power-down pull-up xpu, below the reference unit
# its drain climbs to pbias on metal2 over the vdd rail
set pullup_y 7.6
place core_pfet_042_100_west $x_reference $pullup_y
stub $x_reference [expr {$pullup_y + 0.645}] $vdd_bottom
via1 $x_reference [expr {$pullup_y - 0.645}]
vwire m2 $x_reference 0.13 [expr {$pullup_y - 0.645}] $unit_y

# pdb and pbias down from the top edge
set x_pdb [expr {$x_reference - 0.53}]
set x_pbias [expr {$x_reference + 0.98}]
via1 $x_pdb $pullup_y
via2 $x_pdb $pullup_y
vwire m3 $x_pdb 0.165 $pullup_y $height
via2 $x_pbias $unit_y
vwire m3 $x_pbias 0.165 $unit_y $height

# flatten and label
# the slices' labels are left behind, so that only the core's pins are named
flatten -nolabels vicra_core
load vicra_core

# the pin list for the macro script, with each pin's centre, as the timing block writes it
set report [open $output/vicra_core_pins.txt w]
puts $report [format "vicra_core %.3f x %.3f um" [expr {$x_slice(7) + $slice_width}] $height]

proc report {name layer edge x y} {
    global report
    puts $report [format "%-6s %s %-6s %8.3f %8.3f" $name $layer $edge $x $y]
}

set x_bl 12.2
set x_q 1.2
set index 1
for {set k 0} {$k < 8} {incr k} {
    set x [expr {$x_slice($k) + $x_bl}]
    pin BL$k $index m4 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] 0.5
    report BL$k metal4 bottom $x 0
    incr index
}
pin BLR $index m4 [expr {$x_bl - 0.3}] 0 [expr {$x_bl + 0.3}] 0.5
report BLR metal4 bottom $x_bl 0
incr index

proc top_pin {name index x} {
    global height
    pin $name $index m3 [expr {$x - 0.165}] [expr {$height - 0.5}] [expr {$x + 0.165}] $height
    report $name metal3 top $x $height
}

proc west_pin {name index y} {
    pin $name $index m2 0 [expr {$y - 0.13}] 0.5 [expr {$y + 0.13}]
    report $name metal2 west 0 $y
}

top_pin INITD $index $x_feed_line(INITD)
top_pin RPD [incr index] $x_feed_line(RPD)
top_pin END [incr index] $x_feed_line(END)
west_pin INITR [incr index] $line(INIT)
west_pin RPR [incr index] $line(RPI)
west_pin ENR [incr index] $line(EN)
top_pin PBIAS [incr index] $x_pbias
top_pin PDB [incr index] $x_pdb
for {set k 0} {$k < 4} {incr k} {
    west_pin TB$k [incr index] $line(TB$k)
}
for {set k 0} {$k < 8} {incr k} {
    top_pin Q$k [incr index] [expr {$x_slice($k) + $x_q}]
}
top_pin QR [incr index] $x_q
pin VDD [incr index] m1 0 $vdd_bottom 0.5 $vdd_top
report VDD metal1 west 0 [expr {($vdd_bottom + $vdd_top) / 2}]
pin VSS [incr index] m1 0 0 0.5 $vss_top
report VSS metal1 west 0 [expr {$vss_top / 2}]
close $report

gds write $output/vicra_core.gds
save $output/vicra_core.mag
quit -noprompt
