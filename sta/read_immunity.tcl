# OpenSTA read of one immunity Liberty file
# The file is the Tcl variable liberty_file when the script is sourced, or else the environment
# variable IMMUNITY_LIBERTY, since sta takes no arguments after its command file.

# FILE
if { [info exists liberty_file] } {
    set immunity_liberty $liberty_file
} elseif { [info exists ::env(IMMUNITY_LIBERTY)] } {
    set immunity_liberty $::env(IMMUNITY_LIBERTY)
} else {
    puts "Error: read_immunity.tcl needs IMMUNITY_LIBERTY or liberty_file"
    exit 1
}
if { ![file isfile $immunity_liberty] || ![file readable $immunity_liberty] } {
    puts "Error: cannot read $immunity_liberty"
    exit 1
}

# READ
if { [catch { read_liberty $immunity_liberty } message] } {
    if { ![string match "Error*" $message] } { set message "Error: $message" }
    puts $message
    exit 1
}

# LIBRARY AND CELL
# The writer names the library after the file and puts one cell in it, CELL_tt_1p20V_TEMP.lib.
set stem [file rootname [file tail $immunity_liberty]]
set libraries [get_libs *]
if { [llength $libraries] != 1 || [get_name [lindex $libraries 0]] ne $stem } {
    puts "Error: $immunity_liberty should hold the one library $stem"
    exit 1
}
set cells [get_lib_cells $stem/*]
if { [llength $cells] != 1 } {
    puts "Error: $immunity_liberty holds [llength $cells] cells, expected one"
    exit 1
}
set cell [get_name [lindex $cells 0]]
if { ![regexp {^(.+)_tt_1p20V_[0-9]+C$} $stem -> cell_of_file] } {
    puts "Error: $immunity_liberty is not named CELL_tt_1p20V_TEMP.lib"
    exit 1
}
if { $cell ne $cell_of_file } {
    puts "Error: $immunity_liberty holds cell $cell, its name says $cell_of_file"
    exit 1
}

# REPORT
report_lib_cell $stem/$cell
exit 0
