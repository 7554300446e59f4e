# Yosys map of a design onto the slice Liberty file, flops and latches with dfflibmap and our techmap, logic with abc
# Yosys hands the words after -- to the script: the design, the netlist to write, the slice and any glue libraries.
# dfflibmap takes the slice alone. A glue library gives abc cells that the slice lacks and no flop or latch.

yosys -import

if { $argc < 3 } {
    puts stderr "Error: map_slice.tcl needs a design, a netlist to write and the slice Liberty file"
    exit 1
}
set design [lindex $argv 0]
set netlist [lindex $argv 1]
set liberty [lindex $argv 2]
set glue [lrange $argv 3 end]
foreach file [list $design $liberty {*}$glue] {
    if { ![file isfile $file] || ![file readable $file] } {
        puts stderr "Error: cannot read $file"
        exit 1
    }
}
set techmap [file join [file dirname [file normalize [info script]]] map_clear_preset.v]

# Every kind of Yosys flop, latch and set-reset cell
set sequential {t:$_DFF* t:$_SDFF* t:$_ALDFF* t:$_DLATCH* t:$_SR_*}

# select -list prints one object a line, and tee keeps only the last line in result.string.
proc listed { args } {
    set handle [file tempfile path]
    close $handle
    tee -q -o $path select -list {*}$args
    set handle [open $path]
    set text [string trim [read $handle]]
    close $handle
    file delete $path
    if { $text eq "" } { return {} }
    return [split $text "\n"]
}
# Pairs of count and cell type from stat
proc stat_counts {} {
    set handle [file tempfile path]
    close $handle
    tee -q -o $path stat
    set handle [open $path]
    set text [read $handle]
    close $handle
    file delete $path
    set pairs {}
    foreach line [split $text "\n"] {
        if { [regexp {^\s+([0-9]+)\s+(\S+)$} $line -> count type] && ![string match *wire* $type] && ![string match *port* $type] && $type ne "cells" } {
            lappend pairs $count $type
        }
    }
    return $pairs
}
proc counted { args } { return [lindex [tee -q -s result.string select -count {*}$args] 0] }

# Cells of a Liberty file with an ff or latch group, each group taken as belonging to the cell named before it
proc storage_cells { file } {
    set handle [open $file]
    set text [read $handle]
    close $handle
    set found {}
    set cell ""
    foreach { whole name group } [regexp -all -inline -line {^\s*(?:cell\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)|(ff|latch)\s*\()} $text] {
        if { $name ne "" } {
            set cell $name
        } elseif { $cell ne "" && [lsearch -exact $found $cell] < 0 } {
            lappend found $cell
        }
    }
    return $found
}

# CELLS OF THE SLICE
read_liberty -lib $liberty
set cells {}
foreach name [listed =*] {
    if { [string first / $name] < 0 } { lappend cells $name }
}
if { [llength $cells] == 0 } {
    puts stderr "Error: $liberty adds no cell"
    exit 1
}
set storage [storage_cells $liberty]
foreach cell $storage {
    if { [lsearch -exact $cells $cell] < 0 } {
        puts stderr "Error: $liberty gives $cell a storage group, but Yosys read no such cell"
        exit 1
    }
}

# GLUE LIBRARIES
# Yosys reads each first, so that a garbled file stops here at its line and not inside ABC. A cell that the slice also
# holds keeps the slice's definition.
foreach library $glue { read_liberty -lib -nooverwrite $library }

# DESIGN
read_verilog -sv -icells $design
synth -auto-top -flatten
set top [lindex [listed =A:top] 0]
if { $top eq "" } {
    puts stderr "Error: no top module after synthesis"
    exit 1
}
puts "map_slice: top $top"

set registers [listed {*}$sequential]
if { [llength $registers] == 0 } {
    puts stderr "Error: no flop or latch in $design after synthesis"
    exit 1
}
foreach { count type } [stat_counts] {
    if { [string match {$_*} $type] } { puts "map_slice: before mapping $count $type" }
}

# A cell that the design names must come from the slice, not from a glue library.
foreach { count type } [stat_counts] {
    if { ![string match {$*} $type] && [lsearch -exact $cells $type] < 0 } {
        puts stderr "Error: the design names $type, which is not a cell of $liberty"
        exit 1
    }
}

# Slice cells the design names itself are no mapping
set instantiated [dict create]
foreach cell $cells { dict set instantiated $cell [counted t:$cell] }

# CLEAR AND PRESET
# A flop with both is mapped onto sg13g2_sdfbbp_1 by our techmap, after dfflegalize has moved any enable into logic.
# dfflibmap would otherwise build it from two flops, a latch and a multiplexer.
set clear_preset 0
if { [counted t:\$_DFFSR*] > 0 } {
    if { [lsearch -exact $storage sg13g2_sdfbbp_1] < 0 } {
        puts stderr "Error: the design has flops with clear and preset, and $liberty has no sg13g2_sdfbbp_1 with an ff group"
        exit 1
    }
    dfflegalize -cell {$_DFFSR_???_} x t:\$_DFFSR*
    set clear_preset [counted t:\$_DFFSR_*]
    techmap -map $techmap t:\$_DFFSR_*
    simplemap
}

# MAP
dfflibmap -liberty $liberty
set options [list -liberty $liberty]
foreach library $glue { lappend options -liberty $library }
abc {*}$options
opt_clean

# CHECK
# Inverters or emulation logic left beside the cells mean a kind did not map as it is.
foreach cell $cells {
    puts "map_slice: $cell [counted t:$cell]"
    if { [lsearch -exact $storage $cell] < 0 } { continue }
    foreach instance [listed t:$cell] {
        set outputs {}
        foreach wire [listed $instance %co w:* %i] {
            set name [lindex [split $wire /] end]
            if { [string first \$ $name] < 0 } { lappend outputs $name }
        }
        puts "map_slice: [lindex [split $instance /] end] is $cell driving [join $outputs {, }]"
    }
}
set left [listed t:\$*]
if { [llength $left] != 0 } {
    puts stderr "Error: [llength $left] Yosys cells left after mapping: [join $left { }]"
    exit 1
}

# Each mapped register is one slice cell with a storage group.
set mapped_registers 0
foreach cell $storage {
    incr mapped_registers [expr { [counted t:$cell] - [dict get $instantiated $cell] }]
}
if { $mapped_registers != [llength $registers] } {
    puts stderr "Error: [llength $registers] flops and latches to map in the design, $mapped_registers mapped"
    exit 1
}
if { $clear_preset > 0 } {
    set onto [expr { [counted t:sg13g2_sdfbbp_1] - [dict get $instantiated sg13g2_sdfbbp_1] }]
    if { $onto != $clear_preset } {
        puts stderr "Error: $clear_preset flops with clear and preset, $onto mapped onto sg13g2_sdfbbp_1"
        exit 1
    }
}

# Glue is every cell that is neither a register nor named by the design
set glue_counts {}
set glue_cells 0
foreach { count type } [stat_counts] {
    if { [lsearch -exact $storage $type] >= 0 } { continue }
    if { [dict exists $instantiated $type] } { set count [expr { $count - [dict get $instantiated $type] }] }
    if { $count > 0 } {
        lappend glue_counts "$count $type"
        incr glue_cells $count
    }
}
set glue_summary "glue $glue_cells cells[expr { $glue_cells > 0 ? " ([join $glue_counts {, }])" : "" }]"

# NETLIST
# rename alone is Tcl's own command
yosys rename $top ${top}_mapped
write_verilog -noattr $netlist
puts "map_slice: mapped $mapped_registers of [llength $registers] flops and latches, $clear_preset with clear and preset onto sg13g2_sdfbbp_1, $glue_summary"
