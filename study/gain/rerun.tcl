# Run as: tclsh study/gain/rerun.tcl -result FILE -out FILE [-style ideal|loaded|kit] [-name NAME] [-workers N]
# Runs a result's design again at every corner, feed and headroom point.

set tool rerun
source [file join [file dirname [file normalize [info script]]] study.tcl]

set options [textfile::options $argv [dict create -result "" -out "" -style kit -name rerun -workers 4] refuse]
check_options $options {-result -out}
if {[dict get $options -style] ni {ideal loaded kit}} {
    refuse "-style '[dict get $options -style]' is not ideal, loaded or kit"
}
if {[catch {
    gain::setup $root
    set design [gain::read_any_design [dict get $options -result] $gain::family]
} message]} {
    refuse $message
}
set gain::netlist_style [dict get $options -style]
set run_dir [file join $root build study gain [dict get $options -name]]
file delete -force $run_dir
file mkdir $run_dir
set result [lindex [gain::evaluate [list $design] $run_dir [dict get $options -workers]] 0]
if {![dict get $result ran]} {
    refuse "the design does not run: [dict get $result reason]"
}
gain::write_result [dict get $options -out] $design $result [list \
    source [file tail [dict get $options -result]] style [dict get $options -style]]
puts "rerun: lowest S21 [dict get $result s21_worst_db] dB in [dict get $result s21_worst_case], wrote [dict get $options -out]"
