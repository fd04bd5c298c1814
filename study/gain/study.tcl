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
    global tool
    puts stderr "$tool: $message"
    exit 2
}

# Options of every script that runs ngspice: a plain run name, a worker
# count, and the files that must be given
proc check_options {options required} {
    foreach option $required {
        if {[dict get $options $option] eq ""} {
            refuse "missing option $option"
        }
    }
    if {[dict exists $options -workers] && ![regexp {^[1-9][0-9]?$} [dict get $options -workers]]} {
        refuse "-workers '[dict get $options -workers]' is not a whole number from 1 to 99"
    }
    if {[dict exists $options -name] && ![regexp {^[A-Za-z0-9_]+$} [dict get $options -name]]} {
        refuse "-name '[dict get $options -name]' is not a plain word"
    }
}
