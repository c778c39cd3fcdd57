# clock-to-output delay of the routed controller at its slow and fast corners
set results $::env(RESULTS)
set liberty $::env(LIBERTY_DIR)

define_corners slow fast
read_liberty -corner slow $liberty/sky130_fd_sc_hd__ss_100C_1v40.lib
read_liberty -corner fast $liberty/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef
set_propagated_clock [all_clocks]
set clock [lindex [get_clocks clk] 0]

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
    foreach path [find_timing_paths -to $ports -path_delay $delay -corner $corner -group_path_count 100 -endpoint_path_count 1] {
        set edge [launch_edge $path]
        set arrival [expr {[$path data_arrival_time] - [$clock time $edge]}]
        puts "output $name $corner [get_full_name [$path pin]] $edge [sta::format_time $arrival 4]"
    }
}

# Q's setup and hold at the DOUT registers, against the fall
foreach {check delay corner} {setup max slow hold min fast} {
    set paths [find_timing_paths -from [get_ports {q[*]}] -path_delay $delay -corner $corner -group_path_count 1]
    if {[llength $paths] != 1} {
        error "no $check path from q"
    }
    set path [lindex $paths 0]
    puts "input $check $corner [get_full_name [$path pin]] [sta::format_time [$path slack] 4]"
}
