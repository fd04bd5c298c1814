package require tcltest 2.5
namespace import ::tcltest::*

lappend auto_path [file join $root lib]
package require verifydoc

# Rows with one gating row's expected value moved so that the recomputed
# value lies the given fraction away from it
proc verify_moved {name fraction} {
    lmap row [verifydoc::rows] {
        if {[dict get $row name] eq $name} {
            dict set row expected [expr {[dict get $row value] / (1.0 + $fraction)}]
        }
        set row
    }
}

proc verify_state {rows name} {
    lassign [verifydoc::report $rows] text held
    set line [lsearch -inline -regexp [split $text \n] "^$name\\s"]
    list $held [lindex [regexp -inline {\m(held|FAILED|compared)\M} $line] 0]
}

# EACH GATING ROW AT ITS LIMIT
foreach name {m1_width high_resonance cgs_width} {
    foreach {case fraction state} {
        inside_above 0.0099 {1 held}
        outside_above 0.0101 {0 FAILED}
        inside_below -0.0099 {1 held}
        outside_below -0.0101 {0 FAILED}
    } {
        test verify-doc-$name-$case "$name at [format %.2f [expr {100 * $fraction}]]% from its expected value" -body {
            verify_state [verify_moved $name $fraction] $name
        } -result $state
    }
}

test verify-doc-gating-rows "the first three rows gate and the others are compared" -body {
    lmap row [verifydoc::rows] {
        if {![dict get $row gate]} continue
        dict get $row name
    }
} -result {m1_width high_resonance cgs_width}

test verify-doc-failure-line "a failing row prints its value, its distance and the expected value" -body {
    lassign [verifydoc::report [verify_moved cgs_width 0.5]] text held
    lsearch -inline -all [split $text \n] verify-doc:*
} -result {{verify-doc: cgs_width is 116 um, 50.00% from the expected 77.333 um} {verify-doc: 2 of 3 gating rows held within 1%}}

test verify-doc-first-row-fails "a failure in the first gating row with the others held" -body {
    lindex [verifydoc::report [verify_moved m1_width 0.02]] 1
} -result 0

test verify-doc-last-row-fails "a failure in the last gating row with the others held" -body {
    lindex [verifydoc::report [verify_moved cgs_width -0.02]] 1
} -result 0

test verify-doc-compared-never-gates "a compared row far from its source value does not fail the command" -body {
    set rows [lmap row [verifydoc::rows] {
        if {[dict get $row name] eq "fom_gain_ratio_f"} {
            dict set row source 1e6
        }
        set row
    }]
    lindex [verifydoc::report $rows] 1
} -result 1

# HAND CALCULATIONS
test verify-doc-square-law "M1 width is 2 ID L / (uCox (VGS - Vt)^2)" -body {
    set row [lindex [verifydoc::rows] 0]
    format %.3f [dict get $row value]
} -result [format %.3f [expr {2 * 7.8e-3 * 0.18 / (387e-6 * 0.25 * 0.25)}]]

test verify-doc-resonance "1 nH with 1 pF resonates at 5.033 GHz" -body {
    format %.4f [expr {1e-9 * [formulas::resonance 1e-9 1e-12]}]
} -result 5.0329

test verify-doc-cgs "the width for a Cgs is 3 Cgs / (2 Cox L)" -body {
    format %.4f [expr {1e6 * [formulas::width_for_capacitance 131.683e-15 9.46e-3 0.18e-6]}]
} -result [format %.4f [expr {1e6 * 3 * 131.683e-15 / (2 * 9.46e-3 * 0.18e-6)}]]

test verify-doc-fom "10 dB of gain over 7.5 GHz at 5 mW with F = 2 gives a FoM of 7.5" -body {
    format %.4g [formulas::figure_of_merit 10.0 7.5 5.0 2.0]
} -result 7.5

test verify-doc-units "equation (9) gives Hz with a series Ceq and S with the source's sum of reciprocals" -body {
    list [verifydoc::resonance_unit $verifydoc::farad] \
        [verifydoc::resonance_unit [verifydoc::unit_power $verifydoc::farad -1]]
} -result {Hz S}

test verify-doc-unit-root "a root that leaves a fractional exponent is an error" -body {
    verifydoc::unit_power $verifydoc::henry 1 2
} -returnCodes error -match glob -result {*has no power 1/2*}

# COMMAND
proc verify_command {args} {
    global root
    run_status [info nameofexecutable] [file join $root functionsizer.tcl] {*}$args
}

test verify-doc-command "verify-doc exits 0 and prints every row" -body {
    lassign [verify_command verify-doc] status output
    list $status [llength [lsearch -all -regexp [split $output \n] {^(m1_width|high_resonance|cgs_width|notch_unit|fom_\S+)\s}]] \
        [lindex [split $output \n] end]
} -result {0 10 {verify-doc: 3 of 3 gating rows held within 1%}}

test verify-doc-extra-option "verify-doc refuses an option" -body {
    verify_command verify-doc -spec spec/uwb_lna.tcl
} -match glob -result {2 *verify-doc takes no options*}

test verify-doc-unknown-command "an unknown command is refused" -body {
    verify_command size
} -match glob -result {2 *unknown command 'size'*}

test verify-doc-no-command "no command at all is refused" -body {
    verify_command
} -match glob -result {2 *unknown command ''*}
