package require tcltest 2.5
namespace import ::tcltest::*

set test_dir [file dirname [file normalize [info script]]]
set root [file dirname $test_dir]
configure -testdir $test_dir -singleproc 1 -verbose {body error}

set env(PDK) ihp-sg13g2
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
set magicrc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
set scratch [file join $root build tests]
file delete -force $scratch
file mkdir $scratch

# Runs a command and returns its exit status and output. Output on stderr
# alone is not a failure, and a command that cannot start gives -1.
proc run_status {args} {
    set code [catch {exec {*}$args < /dev/null} output options]
    if {!$code} {
        return [list 0 $output]
    }
    set error_code [dict get $options -errorcode]
    if {[lindex $error_code 0] eq "NONE"} {
        return [list 0 $output]
    }
    if {[lindex $error_code 0] eq "CHILDSTATUS"} {
        return [list [lindex $error_code end] $output]
    }
    return [list -1 $output]
}

# RUN EVERY FILE IN ONE INTERPRETER
# The counts are summed here, so the files' own cleanup calls do nothing.
proc ::tcltest::cleanupTests {args} {}
foreach file [lsort [glob -directory $test_dir *.test]] {
    source $file
}

# A skipped test is a test that did not run, so it counts as failed.
set passed $::tcltest::numTests(Passed)
set failed [expr {$::tcltest::numTests(Failed) + $::tcltest::numTests(Skipped)}]
if {$::tcltest::numTests(Skipped) > 0} {
    puts "skipped, and so failed: $::tcltest::skippedBecause"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
