# Times the mapped counter (the design's "Mapping a design" section). The caller sets design_library,
# design_netlist, design_pocv (0 plain, 1 POCV at quantile 1), design_period, design_clock_transition,
# design_input_transition, design_read_sdf and design_write_sdf (a path, or "" for none) and design_pins (the
# path's pins from the clock port, or "" for the worst register-to-register path), then sources this file.
read_liberty $design_library
read_verilog $design_netlist
link_design counter
if {$design_pocv} {
    sta::set_pocv_mode normal
    sta::set_pocv_quantile 1
}
create_clock -name clk -period $design_period [get_ports clk]
set_clock_transition $design_clock_transition [get_clocks clk]
set_input_delay 0 -clock clk [get_ports {en rst_n}]
set_input_transition $design_input_transition [get_ports {en rst_n}]
if {$design_read_sdf ne ""} {
    read_sdf $design_read_sdf
}

# WORST REGISTER-TO-REGISTER PATH
# A POCV run is given the plain run's pins in design_pins, because sigma can make another path the worst one
if {$design_pins ne ""} {
    set pins $design_pins
} else {
    set ends [find_timing_paths -from [all_registers -clock_pins] -to [all_registers -data_pins] -path_delay max \
                  -group_path_count 1]
    if {[llength $ends] != 1} {
        puts "design-path: none"
        return
    }
    set pins {}
    foreach pin [[[lindex $ends 0] path] pins] {
        set pins [linsert $pins 0 [get_full_name $pin]]
    }
}
puts "design-path: $pins"
report_checks -from [all_registers -clock_pins] -to [all_registers -data_pins] -path_delay max \
    -fields {slew cap input_pins fanout} -digits 7

# BOTH EDGES THROUGH ITS PINS
set cells [lsearch -all -inline -not [lrange $pins 1 end] clk]
set launch [lindex $cells 0]
set launch_q [lindex $cells 1]
set through {}
foreach pin [lrange $cells 2 end-1] {
    lappend through -through [get_pins $pin]
}
foreach edge {rise fall} {
    puts "design-edge: $edge"
    report_checks -from [get_pins $launch] -${edge}_through [get_pins $launch_q] {*}$through \
        -to [get_pins [lindex $cells end]] -fields {slew cap input_pins fanout} -digits 7
}
if {$design_write_sdf ne ""} {
    write_sdf -digits 7 $design_write_sdf
}
