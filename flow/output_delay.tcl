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

# the data arrival at each port, without the port's output budget
foreach {name delay corner} {latest max slow earliest min fast} {
    set ports [get_ports {dout[*] cal_done cal_fail}]
    foreach path [find_timing_paths -to $ports -path_delay $delay -corner $corner -group_path_count 100 -endpoint_path_count 1] {
        puts "output $name $corner [get_full_name [$path pin]] [sta::format_time [$path data_arrival_time] 4]"
    }
}
