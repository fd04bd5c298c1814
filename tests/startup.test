package require tcltest 2.5
namespace import ::tcltest::*

set startup_deck [file join $root benches startup.sp]
set stack_dut [file join $root cells stack_dc.spice]
set locked_corners {tt ss_hot ff_cold ff_hot}

# The bias block with the start-up branch taken out, by the deliberate test
# bug in tests/faults/ applied to a copy.
proc no_startup_copy {} {
    global root scratch
    set copy [file join $scratch startup no_startup]
    file delete -force $copy
    file mkdir [file join $copy cells]
    file copy [file join $root cells bias.spice] [file join $copy cells bias.spice]
    lassign [run_status patch -d $copy -p1 -i [file join $root tests faults no_startup.patch]] status output
    if {$status != 0} {
        error "the patch did not apply: $output"
    }
    return [file join $copy cells bias.spice]
}

# startup_ratio of one run. A run that fails is an error, so that a fault
# test never counts a broken run as a reference that stayed off.
proc startup_ratio {name bias corner ramp} {
    global root scratch startup_deck stack_dut
    set run_dir [file join $scratch startup $name]
    lassign [run_status tclsh [file join $root scripts bench.tcl] -deck $startup_deck \
        -dut $stack_dut -dut $bias -dir $run_dir {*}$corner -param ramp=$ramp \
        -expect startup_ratio,startup_ns] status output
    if {$status != 0 || ![regexp -line {^startup_ratio = (\S+)$} $output -> ratio]} {
        error "run $name failed: $output"
    }
    return $ratio
}

proc in_band {ratio} {
    expr {[string is double -strict $ratio] && $ratio >= 0.98 && $ratio <= 1.02}
}

# BIAS BLOCK AS DRAWN
foreach corner $locked_corners {
    foreach ramp {1e-7 1e-2} {
        test startup-$corner-$ramp "the bias starts within 2% at $corner with a $ramp s ramp" -body {
            set ratio [startup_ratio $corner-$ramp [file join $root cells bias.spice] [list -corner $corner] $ramp]
            list [in_band $ratio] $ratio
        } -match glob -result {1 *}
    }
}

# WITHOUT THE START-UP BRANCH
test startup-fault-fast-ramp "without its start-up branch the bias stays off at a locked corner, 100 ns ramp" -body {
    set bias [no_startup_copy]
    set stuck {}
    foreach corner $locked_corners {
        set ratio [startup_ratio fast-$corner $bias [list -corner $corner] 1e-7]
        if {![in_band $ratio]} {
            lappend stuck $corner
        }
    }
    expr {[llength $stuck] > 0}
} -result 1

test startup-fault-slow-ramp "without its start-up branch the bias stays off at a locked corner, 10 ms ramp" -body {
    set bias [no_startup_copy]
    set stuck {}
    foreach corner $locked_corners {
        set ratio [startup_ratio slow-$corner $bias [list -corner $corner] 1e-2]
        if {![in_band $ratio]} {
            lappend stuck $corner
        }
    }
    expr {[llength $stuck] > 0}
} -result 1

test startup-fault-slow-ramp-cold "without its start-up branch the bias stays off at ss, -40 C, 1.14 V, 10 ms ramp" -body {
    set bias [no_startup_copy]
    set ratio [startup_ratio slow-ss-cold $bias {-process ss -res wcs -cap wcs -temp -40 -vdd 1.14} 1e-2]
    in_band $ratio
} -result 0
