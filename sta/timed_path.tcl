# Each setting is the Tcl variable timed_path_NAME when the script is sourced, or else the environment variable
# TIMED_PATH_NAME, since sta takes no arguments after its command file. Times are in ns, the slice's time unit.

# SETTINGS
proc setting { name } {
    set variable "timed_path_$name"
    set environment "TIMED_PATH_[string toupper $name]"
    if { [info exists ::$variable] } {
        return [set ::$variable]
    }
    if { [info exists ::env($environment)] } {
        return $::env($environment)
    }
    puts "Error: timed_path.tcl needs $environment or $variable"
    exit 1
}

proc readable { file } {
    if { ![file isfile $file] || ![file readable $file] } {
        puts "Error: cannot read $file"
        exit 1
    }
    return $file
}

proc time_ns { name } {
    set value [setting $name]
    if { ![string is double -strict $value] || !($value >= 0) } {
        puts "Error: $name is $value, not a time in ns"
        exit 1
    }
    return $value
}

set liberty [readable [setting liberty]]
set verilog [readable [setting verilog]]
set spef [readable [setting spef]]
set period [time_ns period_ns]
set clock_slew [time_ns clock_slew_ns]
set data_delay [time_ns data_delay_ns]
set data_slew [time_ns data_slew_ns]
set report ""
if { [info exists ::timed_path_report] } {
    set report $::timed_path_report
} elseif { [info exists ::env(TIMED_PATH_REPORT)] } {
    set report $::env(TIMED_PATH_REPORT)
}

# DESIGN
read_liberty $liberty
read_verilog $verilog
link_design timed_path
# Coupling capacitors become capacitors to ground at their full value, which is what a quiet aggressor gives
read_spef $spef

# CLOCK AND INPUTS
create_clock -name clk -period $period [get_ports clk]
set_clock_transition $clock_slew [get_clocks clk]
set_input_delay $data_delay -clock clk [get_ports d]
set_input_transition $data_slew [get_ports d]
set_case_analysis 0 [get_ports aggressor_in]
set_case_analysis 1 [get_ports reset_b]

# PATHS
foreach edge {rise fall} {
    set ends [find_timing_paths -${edge}_to [get_pins capture/D] -path_delay max]
    if { [llength $ends] != 1 } {
        puts "Error: [llength $ends] paths end at capture/D on the $edge edge, expected one"
        exit 1
    }
    set end [lindex $ends 0]
    set from [get_full_name [get_property $end startpoint]]
    set clock [get_name [get_property $end startpoint_clock]]
    set to [get_full_name [get_property $end endpoint]]
    # The path end gives seconds
    set arrival [expr { [$end data_arrival_time] * 1e9 }]
    set required [expr { [$end data_required_time] * 1e9 }]
    set slack [expr { [$end slack] * 1e9 }]
    puts [format "timed_path %s from %s clock %s to %s arrival_ns %.6f required_ns %.6f slack_ns %.6f" \
              $edge $from $clock $to $arrival $required $slack]
}

# FULL REPORT
if { $report ne "" } {
    report_checks -rise_to [get_pins capture/D] -path_delay max -format full_clock_expanded \
        -fields {slew capacitance input_pin} -digits 4 > $report
    report_checks -fall_to [get_pins capture/D] -path_delay max -format full_clock_expanded \
        -fields {slew capacitance input_pin} -digits 4 >> $report
}
exit 0
