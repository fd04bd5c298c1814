package require tcltest 2.5
namespace import ::tcltest::*

if {[info exists env(PYTHON_EXE)]} {
    set python $env(PYTHON_EXE)
} else {
    set python /opt/eda/bin/python3
}
set ring_cases [file join $scratch guard_ring]
exec $python [file join $test_dir cases guard_ring make_cases.py] $ring_cases

proc check_layout {gds args} {
    global python root
    run_status $python [file join $root scripts check_layout.py] $gds --check guard_ring {*}$args
}

proc ring_case {name args} {
    global ring_cases
    check_layout [file join $ring_cases $name.gds] {*}$args
}

# GUARD RING
test guard-ring-closed {a closed ring of p+ Activ and Metal1 passes} -body {
    ring_case closed
} -result {0 {pass guard_ring: 2 NMOS gate(s), 1 closed ptap ring(s) in array}}

# A cut of 10 nm is just past the limit, so every one must fail, and the
# place printed must be the slot that the case cut at x = 1.000 um.
foreach {name layer} {activ_cut_10nm {ptap Activ} psd_cut_10nm {ptap Activ} metal_cut_10nm Metal1} {
    test guard-ring-$name "a 10 nm cut in the ring's $layer fails at its place" -body {
        lassign [ring_case $name] status output
        list $status [string match "*the $layer of the ring around them is open near (1.000, -2.7*; 1.010, -2.7*" $output]
    } -result {1 1}
}

test guard-ring-whole-side {a ring with a whole side left out fails} -body {
    lassign [ring_case activ_cut_whole_side] status output
    list $status [string match {*2 NMOS gate(s) not enclosed*} $output]
} -result {1 1}

test guard-ring-metal-apart {a Metal1 loop that does not touch the ring does not count} -body {
    lassign [ring_case metal_loop_apart] status output
    list $status [string match {*the Metal1 of the ring around them is open*} $output]
} -result {1 1}

foreach order {after before} {
    test guard-ring-outside-$order "a gate outside the ring fails, drawn $order the others" -body {
        lassign [ring_case outside_$order] status output
        list $status [string match {*1 NMOS gate(s) not enclosed*within (8.900, 0.000; 9.030, 2.000) um*} $output]
    } -result {1 1}
}

# INPUTS THAT CANNOT BE CHECKED
foreach {name pattern} {
    no_gate    {*holds no NMOS gate*}
    pmos_only  {*holds no NMOS gate*}
    two_tops   {*has 2 top cells*}
    garbled    {*is not a readable GDS*}
    missing    {*no GDS at*}
} {
    test guard-ring-input-$name "the input $name fails" -body {
        lassign [ring_case $name] status output
        list $status [string match $pattern $output]
    } -result {2 1}
}

test guard-ring-wrong-cell {a cell name that the GDS lacks fails} -body {
    lassign [ring_case closed --cell nokit_cell] status output
    list $status [string match {*has no cell nokit_cell*} $output]
} -result {2 1}

test guard-ring-no-check {a run that names no check fails} -body {
    global python root ring_cases
    lindex [run_status $python [file join $root scripts check_layout.py] [file join $ring_cases closed.gds]] 0
} -result 2

test guard-ring-unknown-check {an unknown check name fails} -body {
    lindex [ring_case closed --check nothing] 0
} -result 2

# BUILT ARRAYS
foreach {cell gates} {m1_array_small 10 m1_array 122} {
    test guard-ring-$cell "$cell is enclosed by one closed ring" -body {
        check_layout [file join $root build $cell $cell.gds]
    } -result [list 0 "pass guard_ring: $gates NMOS gate(s), 1 closed ptap ring(s) in $cell"]
}
