# Times a ring opened at one node, from a rising and from a falling start (the design's "Ring oscillator" section).
#
# The caller sets ring_library, ring_netlist, ring_load_pin (the ring pin of the copy of stage 0 that loads the
# opened node), ring_pocv (0 for the plain run, 1 for POCV at quantile 1), ring_passes and ring_tolerance (ns),
# then sources this file. A chain sets ring_passes to 0 and ring_rise and ring_fall to its input's slews instead. The netlist's port ring_in drives stage 0 and ring_out is the last stage's output. The
# input transitions start at 0.05 ns and are set, pass by pass, to the slews that arrive at the load copy's ring
# pin, until neither moves by more than ring_tolerance: then the opened ring sees the slews of the closed one.
read_liberty $ring_library
read_verilog $ring_netlist
link_design ring
if {$ring_pocv} {
    sta::set_pocv_mode normal
    sta::set_pocv_quantile 1
}
create_clock -name ring -period 1000
set_input_delay 0 -clock ring [get_ports ring_in]
set_output_delay 0 -clock ring [get_ports ring_out]
set rise 0.05
set fall 0.05
set settled 0
if {$ring_passes == 0} {
    set rise $ring_rise
    set fall $ring_fall
    set settled 1
}
set pass 0
for {set pass 1} {$pass <= $ring_passes} {incr pass} {
    set_input_transition -rise $rise [get_ports ring_in]
    set_input_transition -fall $fall [get_ports ring_in]
    set next_rise [get_property [get_pins uload/$ring_load_pin] slew_max_rise]
    set next_fall [get_property [get_pins uload/$ring_load_pin] slew_max_fall]
    set moved [expr {max(abs($next_rise - $rise), abs($next_fall - $fall))}]
    set rise $next_rise
    set fall $next_fall
    if {$moved <= $ring_tolerance} {
        set settled 1
        break
    }
}
set_input_transition -rise $rise [get_ports ring_in]
set_input_transition -fall $fall [get_ports ring_in]
puts "ring-slews: settled $settled passes $pass rise $rise fall $fall"
report_checks -rise_from [get_ports ring_in] -to [get_ports ring_out] -fields {slew cap input_pins} -digits 7
report_checks -fall_from [get_ports ring_in] -to [get_ports ring_out] -fields {slew cap input_pins} -digits 7
