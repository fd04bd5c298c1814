# Run as: tclsh study/gain/rerun.tcl -result FILE -out FILE [-style ideal|kit] [-name NAME] [-workers N]
# Runs a result's design again at every corner, feed and headroom point.

set study_dir [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $study_dir]]
lappend auto_path [file join $root lib]
package require textfile
package require lnaspec
package require biastable
package require spiral
source [file join $study_dir design.tcl]
source [file join $study_dir objective.tcl]
source [file join $study_dir evaluate.tcl]

proc refuse {message} {
    puts stderr "rerun: $message"
    exit 2
}

set options [textfile::options $argv [dict create -result "" -out "" -style kit -name rerun -workers 4] refuse]
foreach option {-result -out} {
    if {[dict get $options $option] eq ""} {
        refuse "missing option $option"
    }
}
if {[dict get $options -style] ni {ideal kit}} {
    refuse "-style '[dict get $options -style]' is not ideal or kit"
}
if {![regexp {^[1-9][0-9]?$} [dict get $options -workers]]} {
    refuse "-workers '[dict get $options -workers]' is not a whole number from 1 to 99"
}
if {![regexp {^[A-Za-z0-9_]+$} [dict get $options -name]]} {
    refuse "-name '[dict get $options -name]' is not a plain word"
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
