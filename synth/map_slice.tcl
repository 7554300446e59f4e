# Yosys map of a design onto the slice Liberty file alone, flops and latches with dfflibmap and logic with abc
# Yosys hands the words after -- to the script, the design and then the Liberty file.

yosys -import

if { $argc != 2 } {
    puts stderr "Error: map_slice.tcl needs a design and one Liberty file"
    exit 1
}
lassign $argv design liberty
foreach file [list $design $liberty] {
    if { ![file isfile $file] || ![file readable $file] } {
        puts stderr "Error: cannot read $file"
        exit 1
    }
}

# NOT MAPPABLE
# Yosys cell kinds that no cell of the slice takes, with the reason. Such registers and the logic before them are taken
# out before mapping. dfflibmap legalises every flop whatever the selection, and would otherwise emulate them from other
# cells with logic that abc cannot map to the slice.
set not_mappable {
    {$_DFFSR_*} {a flop with asynchronous clear and preset has sg13g2_sdfbbp_1 as its only cell, and dfflibmap skips that cell because its next_state (D&!SCE)|(SCD&SCE) is not one pin}
}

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
        if { [regexp {^\s+([0-9]+)\s+(\S+)$} $line -> count type] && ![string match *wire* $type] && ![string match *port* $type] } {
            lappend pairs $count $type
        }
    }
    return $pairs
}
proc counted { args } { return [lindex [tee -q -s result.string select -count {*}$args] 0] }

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

# DESIGN
read_verilog -sv -icells $design
synth -auto-top -flatten

set registers [listed {*}$sequential]
if { [llength $registers] == 0 } {
    puts stderr "Error: no flop or latch in $design after synthesis"
    exit 1
}
foreach { count type } [stat_counts] {
    if { [string match {$_*} $type] } { puts "map_slice: before mapping $count $type" }
}

# Slice cells the design names itself are no mapping
set instantiated 0
foreach cell $cells {
    if { ![string match {sg13g2_buf_*} $cell] } { incr instantiated [counted t:$cell] }
}

# KINDS HELD BACK
set held_registers 0
set held {}
foreach { kind reason } $not_mappable {
    set count [counted t:$kind]
    puts "map_slice: not mappable $kind ($count in the design): $reason"
    incr held_registers $count
    if { $count > 0 } { lappend held {*}[listed t:$kind %ci*:-\[Q\] t:* %i] }
}
set wanted [expr { [llength $registers] - $held_registers }]
if { $wanted <= 0 } {
    puts stderr "Error: every flop and latch of $design is of a kind held back"
    exit 1
}
if { [llength $held] > 0 } {
    puts "map_slice: taken out before mapping: [join [lmap name $held { lindex [split $name /] end }] { }]"
    delete {*}$held
}

# MAP
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean

# CHECK
# Inverters or emulation logic left beside the cells mean a kind did not map as it is.
foreach cell $cells {
    puts "map_slice: $cell [counted t:$cell]"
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
    puts stderr "Error: [llength $left] Yosys cells left after dfflibmap and abc: [join $left { }]"
    exit 1
}

# Each mapped register is one slice cell with a storage group. The slice's only other cell is a buffer.
set mapped_registers [expr { -$instantiated }]
foreach cell $cells {
    if { [string match {sg13g2_buf_*} $cell] } { continue }
    incr mapped_registers [counted t:$cell]
}
if { $mapped_registers != $wanted } {
    puts stderr "Error: $wanted flops and latches to map in the design, $mapped_registers mapped"
    exit 1
}
puts "map_slice: mapped $mapped_registers of $wanted flops and latches, $held_registers held back"
