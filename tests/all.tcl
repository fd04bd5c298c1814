package require tcltest 2.5
namespace import ::tcltest::*

set test_dir [file dirname [file normalize [info script]]]
set root [file dirname $test_dir]
configure -testdir $test_dir -singleproc 1 -verbose {body error pass}

set env(PDK) ihp-sg13g2
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}

# A run may name some of the files (make calibrate), and then a listed miss
# of a file left out is not judged. A name that is no test file stops the run
# before anything is deleted.
set files [lsort [glob -directory $test_dir *.test]]
if {[llength $argv]} {
    set chosen {}
    foreach name $argv {
        set path [file join $test_dir $name.test]
        if {$path ni $files || $path in $chosen} {
            puts "tests/all.tcl: '$name' is not a test file, or is named twice"
            exit 1
        }
        lappend chosen $path
    }
    set files $chosen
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

# A copy of a file with each old string replaced by its new one, written to
# a scratch path. A string that does not stand exactly once in the file is an
# error, so a case cannot silently stop being the case it names.
proc write_variant {source target replacements} {
    set channel [open $source r]
    set text [read $channel]
    close $channel
    foreach {old new} $replacements {
        set count [llength [regexp -all -indices -inline ***=$old $text]]
        if {$count != 1} {
            error "'$old' stands $count times in $source"
        }
        set text [string map [list $old $new] $text]
    }
    file mkdir [file dirname $target]
    set channel [open $target w]
    puts -nonewline $channel $text
    close $channel
    return $target
}

# LISTED MISSES
# A test named in tests/misses.txt fails for a reason written there. Its
# failure is printed but does not fail the run, and a listed test that passes
# does, so the list stays true.
set misses [dict create]
set channel [open [file join $test_dir misses.txt] r]
foreach line [split [read $channel] \n] {
    if {[string trim $line] eq "" || [string match #* $line]} {
        continue
    }
    if {![regexp {^(\S+)\s+(\S.*)$} $line -> name reason]} {
        puts "tests/misses.txt: no reason given in '$line'"
        exit 1
    }
    if {[dict exists $misses $name]} {
        puts "tests/misses.txt: '$name' is listed twice"
        exit 1
    }
    dict set misses $name $reason
}
close $channel

# RUN EVERY FILE IN ONE INTERPRETER
# The counts are summed here, so the files' own cleanup calls do nothing.
set report_path [file join $scratch tcltest.out]
configure -outfile $report_path
proc ::tcltest::cleanupTests {args} {}
foreach file $files {
    source $file
}
flush [outputChannel]
set channel [open $report_path r]
set report [read $channel]
close $channel
puts -nonewline $report

# A skipped test is a test that did not run, so it counts as failed.
# tcltest writes '==== NAME DESCRIPTION FAILED' and '++++ NAME PASSED'.
set failed_names [regexp -all -inline -line {^==== (\S+) .*FAILED$} $report]
set failed_names [lmap {- name} $failed_names {set name}]
set passed_names [regexp -all -inline -line {^\+\+\+\+ (\S+) PASSED$} $report]
set passed_names [lmap {- name} $passed_names {set name}]
set passed $::tcltest::numTests(Passed)
set failed [expr {$::tcltest::numTests(Failed) + $::tcltest::numTests(Skipped)}]
if {$::tcltest::numTests(Skipped) > 0} {
    puts "skipped, and so failed: $::tcltest::skippedBecause"
}
dict for {name reason} $misses {
    if {$name in $failed_names} {
        puts "listed miss: $name ($reason)"
        incr failed -1
    } elseif {$name in $passed_names} {
        puts "listed miss that passed, so failed: $name"
        incr failed
        incr passed -1
    } elseif {[llength $argv]} {
        puts "listed miss not run here: $name"
    } else {
        puts "listed miss that names no test that ran, so failed: $name"
        incr failed
    }
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
