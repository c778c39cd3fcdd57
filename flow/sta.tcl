# the routed controller timed at one clock period, at the slow and fast corners
set results $::env(RESULTS)
set liberty $::env(LIBERTY_DIR)
set clock_period_ns $::env(PERIOD_NS)

define_corners slow fast
read_liberty -corner slow $liberty/sky130_fd_sc_hd__ss_100C_1v40.lib
read_liberty -corner fast $liberty/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_db $results/6_final.odb
read_sdc $::env(SDC_FILE)
# one extraction for both corners, read as the flow's own final report reads it
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]
set clock [lindex [get_clocks clk] 0]
puts "period [get_property $clock period]"

# worst setup and hold slack of each corner, every path group included
foreach {check delay} {setup max hold min} {
    foreach corner {slow fast} {
        set paths [find_timing_paths -path_delay $delay -scenes $corner -sort_by_slack \
                       -group_path_count 1 -endpoint_path_count 1]
        if {[llength $paths] == 0} {
            error "no $check path at $corner"
        }
        set path [lindex $paths 0]
        puts "slack $check $corner [get_full_name [$path pin]] [sta::format_time [$path slack] 4]"
    }
}

# The arrival counts from the clock edge that launches the path, which the
# start point's tag names: DOUT is launched on the fall, half a period in.
proc launch_edge {path_end} {
    set tag [[[$path_end path] start_path] tag]
    if {![regexp {\mclk ([v^])} $tag -> edge]} {
        error "no launching clock edge in tag '$tag'"
    }
    return [expr {$edge eq "v" ? "fall" : "rise"}]
}

# the data arrival at each port, without the port's output budget
foreach {name delay corner} {latest max slow earliest min fast} {
    set ports [get_ports {dout[*] cal_done cal_fail}]
    foreach path [find_timing_paths -to $ports -path_delay $delay -scenes $corner -group_path_count 100 -endpoint_path_count 1] {
        set edge [launch_edge $path]
        set arrival [expr {[$path data_arrival_time] - [$clock time $edge]}]
        puts "output $name $corner [get_full_name [$path pin]] $edge [sta::format_time $arrival 4]"
    }
}

# Q's setup and hold at the DOUT registers, against the fall. The slow corner's
# hold is the closer one, because its clock tree and hold time are the longer.
foreach {check delay} {setup max hold min} {
    foreach corner {slow fast} {
        set paths [find_timing_paths -from [get_ports {q[*]}] -path_delay $delay -scenes $corner -group_path_count 1]
        if {[llength $paths] != 1} {
            error "no $check path from q at $corner"
        }
        set path [lindex $paths 0]
        puts "input $check $corner [get_full_name [$path pin]] [sta::format_time [$path slack] 4]"
    }
}
