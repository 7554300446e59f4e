# Yosys map of a design onto the immunity Liberty files of one temperature, and of its glue onto a glue library
# Yosys hands the words after -- to the script: the design, the netlist to write, then the Liberty files, each glue
# library after the word -glue. dfflibmap takes the immunity files alone, and abc the glue libraries alone.

yosys -import

set files {}
set glue {}
set words $argv
while { [llength $words] > 0 } {
    set words [lassign $words word]
    if { $word eq "-glue" } {
        if { [llength $words] == 0 } {
            puts stderr "Error: -glue needs a Liberty file"
            exit 1
        }
        set words [lassign $words library]
        lappend glue $library
    } else {
        lappend files $word
    }
}
if { [llength $files] < 3 } {
    puts stderr "Error: map_immunity.tcl needs a design, a netlist to write and at least one Liberty file"
    exit 1
}
set libraries [lassign $files design netlist]
foreach file [list $design {*}$libraries {*}$glue] {
    if { ![file readable $file] } {
        puts stderr "Error: cannot read $file"
        exit 1
    }
}
set techmap [file join [file dirname [file normalize [info script]]] map_clear_preset.v]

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

# CELLS OF THE FILES
set cells {}
foreach library $libraries {
    set before [tee -q -s result.string select -list =*]
    read_liberty -lib $library
    set added {}
    foreach name [tee -q -s result.string select -list =*] {
        if { [string first / $name] < 0 && [lsearch -exact $before $name] < 0 } { lappend added $name }
    }
    if { [llength $added] != 1 } {
        puts stderr "Error: $library adds [llength $added] cells, expected one"
        exit 1
    }
    lappend cells [lindex $added 0]
}

# GLUE LIBRARIES
# Yosys reads each first, so that a garbled file stops here at its line and not inside ABC. A cell that the files also
# hold keeps their definition.
foreach library $glue { read_liberty -lib -nooverwrite $library }

# DESIGN
read_verilog -sv -icells $design
synth -auto-top -flatten
set top [lindex [tee -q -s result.string select -list =A:top] 0]
if { $top eq "" } {
    puts stderr "Error: no top module after synthesis"
    exit 1
}
puts "map_immunity: top $top"

# A cell that the design names must come from the files, not from a glue library.
foreach { count type } [stat_counts] {
    if { ![string match {$*} $type] && [lsearch -exact $cells $type] < 0 } {
        puts stderr "Error: the design names $type, which is not a cell of the files"
        exit 1
    }
}

# Every kind of Yosys flop, latch and set-reset cell
set sequential {t:$_DFF* t:$_SDFF* t:$_ALDFF* t:$_DLATCH* t:$_SR_*}
set wanted [lindex [tee -q -s result.string select -count {*}$sequential] 0]
if { ![string is integer -strict $wanted] || $wanted == 0 } {
    puts stderr "Error: no flop or latch in $design after synthesis"
    exit 1
}

# CLEAR AND PRESET
# A flop with both is mapped onto sg13g2_sdfbbp_1 by our techmap, after dfflegalize has moved any enable into logic.
# dfflibmap would otherwise build it from two flops, a latch and a multiplexer.
set clear_preset 0
if { [lindex [tee -q -s result.string select -count t:\$_DFFSR*] 0] > 0 } {
    if { [lsearch -exact $cells sg13g2_sdfbbp_1] < 0 } {
        puts stderr "Error: the design has flops with clear and preset, and no file holds sg13g2_sdfbbp_1"
        exit 1
    }
    dfflegalize -cell {$_DFFSR_???_} x t:\$_DFFSR*
    set clear_preset [lindex [tee -q -s result.string select -count t:\$_DFFSR_*] 0]
    techmap -map $techmap t:\$_DFFSR_*
    simplemap
}

# MAP
set options {}
foreach library $libraries { lappend options -liberty $library }
dfflibmap {*}$options
if { [llength $glue] > 0 } {
    set options {}
    foreach library $glue { lappend options -liberty $library }
    abc {*}$options
}
opt_clean

# CHECK
# Inverters or emulation logic left beside the cells mean a kind did not map as it is.
set mapped 0
foreach cell $cells {
    set count [lindex [tee -q -s result.string select -count t:$cell] 0]
    puts "map_immunity: $cell $count"
    incr mapped $count
}
set left [lindex [tee -q -s result.string select -count {t:$*}] 0]
if { $left != 0 } {
    set listing [tee -q -s result.string select -list {t:$*}]
    puts stderr "Error: $left Yosys cells left after mapping: [join $listing { }]"
    exit 1
}
if { $mapped != $wanted } {
    puts stderr "Error: $wanted flops and latches in the design, $mapped mapped"
    exit 1
}
if { $clear_preset > 0 } {
    set onto [lindex [tee -q -s result.string select -count t:sg13g2_sdfbbp_1] 0]
    if { $onto != $clear_preset } {
        puts stderr "Error: $clear_preset flops with clear and preset, $onto mapped onto sg13g2_sdfbbp_1"
        exit 1
    }
}

# Glue is every cell that is not one of the files'
set glue_counts {}
set glue_cells 0
foreach { count type } [stat_counts] {
    if { [lsearch -exact $cells $type] >= 0 } { continue }
    lappend glue_counts "$count $type"
    incr glue_cells $count
}
set glue_summary "glue $glue_cells cells[expr { $glue_cells > 0 ? " ([join $glue_counts {, }])" : "" }]"

# NETLIST
# rename alone is Tcl's own command
yosys rename $top ${top}_mapped
write_verilog -noattr $netlist
puts "map_immunity: mapped $mapped of $wanted flops and latches, $clear_preset with clear and preset onto sg13g2_sdfbbp_1, $glue_summary"
