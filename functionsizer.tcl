set root [file dirname [file normalize [info script]]]
lappend auto_path [file join $root lib]

set usage "usage: tclsh functionsizer.tcl verify-doc"

switch -- [lindex $argv 0] {
    verify-doc {
        if {[llength $argv] != 1} {
            puts stderr "functionsizer: verify-doc takes no options\n$usage"
            exit 2
        }
        package require verifydoc
        lassign [verifydoc::report [verifydoc::rows]] text held
        puts $text
        exit [expr {$held ? 0 : 1}]
    }
    default {
        puts stderr "functionsizer: unknown command '[lindex $argv 0]'\n$usage"
        exit 2
    }
}
