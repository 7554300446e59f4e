# OpenSTA read of the coupled net's SPEF on the timed path's netlist and the Liberty slice
# The SPEF is the environment variable AGLITCH_SPEF, since sta takes no arguments after its command file.

if { ![info exists ::env(AGLITCH_SPEF)] } {
    puts "Error: spef_reads_in_opensta.tcl needs AGLITCH_SPEF"
    exit 1
}

# READ
foreach step [list \
        {read_liberty liberty/sg13g2_aglitch_slow_1p08V_125C.lib} \
        {read_verilog tests/cases/timed_path.v} \
        {link_design timed_path} \
        [list read_spef $::env(AGLITCH_SPEF)]] {
    if { [catch { eval $step } message] } {
        if { ![string match "Error*" $message] } { set message "Error: $message" }
        puts $message
        exit 1
    }
}

# REPORT
report_parasitic_annotation -report_unannotated
report_net -digits 6 victim
report_net -digits 6 aggressor
exit 0
