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
