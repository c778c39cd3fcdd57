set output build/layout
addpath $output

source layout/draw.tcl

# block sizes and pins
proc read_pins {cell} {
    global output
    set file [open $output/${cell}_pins.txt]
    lassign [gets $file] name width by height
    set pins [dict create]
    while {[gets $file line] >= 0} {
        lassign $line pin layer edge x y
        dict set pins $pin [list $layer $edge $x $y]
    }
    close $file
    return [list $width $height $pins]
}

lassign [read_pins vicra_timing] timing_width timing_height timing
lassign [read_pins vicra_core] core_width core_height core

proc pin_x {pins name} {
    return [lindex [dict get $pins $name] 2]
}

proc pin_y {pins name} {
    return [lindex [dict get $pins $name] 3]
}

# floorplan
# The gap holds the supply straps and is wider than the nwell spacing (1.27 um), because
# both blocks end their wells at their edges.
set gap 1.7
set x_core [expr {$timing_width + $gap}]
set x_vss [expr {$timing_width + 0.5}]
set x_vdd [expr {$timing_width + 1.2}]

# channel above both blocks, one metal2 track a net
# The switching lines take the lowest tracks, which give them the shortest risers and
# drops. END runs between INITD and RPD, which switch in opposite directions 1.5 ns
# apart in every read.
set channel_nets {INITD END RPD PDB}
set track_pitch 0.5
set channel_base [expr {max($timing_height, $core_height)}]
set track_count [llength $channel_nets]
set height [expr {$channel_base + ($track_count + 1) * $track_pitch}]

# the saved view goes first, since load would read it back from the search path and
# the new wires would be painted over the old ones
file delete $output/vicra_macro.mag
load vicra_macro
box values 0 0 0 0
getcell vicra_timing child 0 0 parent 0 0
box values 0 0 0 0
getcell vicra_core child 0 0 parent [um $x_core] 0

# lines across the gap
dict for {name entry} $core {
    lassign $entry layer edge x y
    if {$edge ne "west"} {
        continue
    }
    set timing_y [pin_y $timing $name]
    if {abs($timing_y - $y) > 0.001} {
        error "$name leaves the timing block at $timing_y um and enters the core at $y um"
    }
    set half [expr {$layer eq "metal1" ? 0.24 : 0.13}]
    set paint [expr {$layer eq "metal1" ? "m1" : "m2"}]
    hwire $paint $y $half [expr {$timing_width - 0.5}] [expr {$x_core + 0.5}]
}

# supply straps in the gap
foreach {x name} [list $x_vss VSS $x_vdd VDD] {
    set y [pin_y $core $name]
    via1 $x $y
    via2 $x $y
    vwire m3 $x 0.2 0 $height
}

# channel
set track 0
foreach name $channel_nets {
    set y [expr {$channel_base + ($track + 1) * $track_pitch}]
    set x_from [pin_x $timing $name]
    set x_to [expr {$x_core + [pin_x $core $name]}]
    vwire m3 $x_from 0.165 [expr {$timing_height - 0.5}] [expr {$y + 0.19}]
    via2 $x_from $y
    hwire m2 $y 0.13 $x_from $x_to
    via2 $x_to $y
    vwire m3 $x_to 0.165 [expr {$core_height - 0.5}] [expr {$y + 0.19}]
    incr track
}

# pins
# PBIAS of the core becomes IREF, and the top pins of both blocks climb to the top edge
proc pin {name index layer x1 y1 x2 y2 class {use signal}} {
    rect $layer $x1 $y1 $x2 $y2
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
    port $name class $class
    port $name use $use
}

proc top_pin {name index x from class} {
    global height
    vwire m3 $x 0.165 [expr {$from - 0.5}] $height
    pin $name $index m3 [expr {$x - 0.165}] [expr {$height - 0.5}] [expr {$x + 0.165}] $height $class
}

proc bottom_pin {name index layer x half class} {
    pin $name $index $layer [expr {$x - $half}] 0 [expr {$x + $half}] 0.5 $class
}

set index 1
foreach name {CLK ACTD STBD ACTR HOLDR STBR WLEI WLPI PDM TRIM0 TRIM1 TRIM2 TRIM3} {
    top_pin $name $index [pin_x $timing $name] $timing_height input
    incr index
}
top_pin IREF $index [expr {$x_core + [pin_x $core PBIAS]}] $core_height input
incr index
foreach name {BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BLR} {
    bottom_pin $name $index m4 [expr {$x_core + [pin_x $core $name]}] 0.3 inout
    incr index
}
foreach name {WLE WLP} {
    bottom_pin $name $index m3 [pin_x $timing $name] 0.165 output
    incr index
}
foreach name {Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 QR} {
    top_pin $name $index [expr {$x_core + [pin_x $core $name]}] $core_height output
    incr index
}
pin VDD $index m3 [expr {$x_vdd - 0.2}] 0 [expr {$x_vdd + 0.2}] $height inout power
incr index
pin VSS $index m3 [expr {$x_vss - 0.2}] 0 [expr {$x_vss + 0.2}] $height inout ground

# the LEF goes before save, which renames the cell to the path it is saved under
gds write $output/vicra_macro.gds
lef write $output/vicra_macro.lef -hide
save $output/vicra_macro.mag
quit -noprompt
