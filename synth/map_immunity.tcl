# Yosys map of a design onto the immunity Liberty files of one temperature
# Yosys hands the words after -- to the script, the design first and then the Liberty files.

yosys -import

if { $argc < 2 } {
    puts stderr "Error: map_immunity.tcl needs a design and at least one Liberty file"
    exit 1
}
set design [lindex $argv 0]
set libraries [lrange $argv 1 end]
foreach file [list $design {*}$libraries] {
    if { ![file readable $file] } {
        puts stderr "Error: cannot read $file"
        exit 1
    }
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

# DESIGN
read_verilog -sv -icells $design
synth -auto-top -flatten

# Every kind of Yosys flop, latch and set-reset cell
set sequential {t:$_DFF* t:$_SDFF* t:$_ALDFF* t:$_DLATCH* t:$_SR_*}
set wanted [lindex [tee -q -s result.string select -count {*}$sequential] 0]
if { ![string is integer -strict $wanted] || $wanted == 0 } {
    puts stderr "Error: no flop or latch in $design after synthesis"
    exit 1
}

# MAP
set options {}
foreach library $libraries { lappend options -liberty $library }
dfflibmap {*}$options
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
    puts stderr "Error: $left Yosys cells left after dfflibmap: [join $listing { }]"
    exit 1
}
if { $mapped != $wanted } {
    puts stderr "Error: $wanted flops and latches in the design, $mapped mapped"
    exit 1
}
puts "map_immunity: mapped $mapped of $wanted flops and latches"
