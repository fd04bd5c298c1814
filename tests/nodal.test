package require tcltest 2.5
namespace import ::tcltest::*
source [file join $test_dir rf.tcl]

lappend auto_path [file join $root lib]
set nodal_loading [list [catch {package require nodal} message] $message]

test nodal-package "lib/nodal.tcl loads" -body {
    set nodal_loading
} -result {0 1.0}

set nodal_pi [expr {acos(-1)}]

# ok, or the value against its hand value when they differ by more than 1e-9
# of the hand value
proc nodal_close {value expected} {
    if {abs($value - $expected) > 1e-9 * abs($expected)} {
        return "[format %.12g $value], expected [format %.12g $expected]"
    }
    return ok
}

# ok, or both matrices when an entry differs from its hand value by more than
# 1e-9 of the largest hand entry, so a zero entry is held to that scale too
proc nodal_match {found expected} {
    set largest 0.0
    foreach row $expected {
        foreach entry $row {
            set largest [expr {max($largest, [rf::mag $entry])}]
        }
    }
    if {[llength $found] != [llength $expected]} {
        return "found $found, expected $expected"
    }
    foreach found_row $found expected_row $expected {
        if {[llength $found_row] != [llength $expected_row]} {
            return "found $found, expected $expected"
        }
        foreach a $found_row b $expected_row {
            if {[rf::mag [rf::sub $a $b]] > 1e-9 * $largest} {
                return "found $found, expected $expected"
            }
        }
    }
    return ok
}

# The flat {s11 s12 s21 s22} of tests/rf.tcl as rows
proc nodal_rows {flat} {
    list [lrange $flat 0 1] [lrange $flat 2 3]
}

proc nodal_refusal {args} {
    if {![catch {{*}$args} message options]} {
        return "accepted: $message"
    }
    list [dict get $options -errorcode] $message
}

# MATCHED PAD
# S21 of a matched pad of power loss L is 1/sqrt(L), so Delta = -S21^2 and
# K = (1 + |Delta|^2) / (2 |S21|^2).
set nodal_pad_values [rf::case_values pad_6db.spice]
set nodal_loss [dict get $nodal_pad_values loss]
set nodal_z0 [dict get $nodal_pad_values z0]
set nodal_series [expr {$nodal_z0 * (sqrt($nodal_loss) - 1) / (sqrt($nodal_loss) + 1)}]
set nodal_shunt [expr {2 * $nodal_z0 * sqrt($nodal_loss) / ($nodal_loss - 1)}]
set nodal_pad [list \
    [list R rseries1 in middle $nodal_series] \
    [list R rseries2 middle out $nodal_series] \
    [list R rshunt middle 0 $nodal_shunt]]
set nodal_through [expr {1.0 / sqrt($nodal_loss)}]

test nodal-pad "the 6 dB pad has S21 = 0.5, S11 = 0, K = 2.125 and |Delta| = 0.25" -body {
    set s [nodal::sparameters $nodal_pad 5e9 {in out} $nodal_z0]
    set delta [expr {$nodal_through ** 2}]
    lassign [nodal::rollett $s] k found_delta
    list [nodal_match $s [list [list {0 0} [list $nodal_through 0]] [list [list $nodal_through 0] {0 0}]]] \
        [nodal_close [nodal::db [lindex $s 1 0]] [expr {-10 * log10($nodal_loss)}]] \
        [format %.4f [nodal::db [lindex $s 1 0]]] \
        [nodal_close $k [expr {(1 + $delta ** 2) / (2 * $delta)}]] [nodal_close $found_delta $delta] \
        [format %.3f $k]
} -result {ok ok -6.0206 ok ok 2.125}

# PASSIVE ELEMENTS
test nodal-series-r "a 50 ohm series resistor has S21 = 2/3 and S11 = 1/3" -body {
    nodal_match [nodal::sparameters {{R rseries in out 50}} 5e9 {in out} 50] \
        [list [list [list [expr {1 / 3.0}] 0] [list [expr {2 / 3.0}] 0]] \
            [list [list [expr {2 / 3.0}] 0] [list [expr {1 / 3.0}] 0]]]
} -result ok

# A one-port with a 50 ohm termination stands for the matched two-port, whose
# ports would share one node.
foreach {nodal_f nodal_db} {3.1e9 -7.17 10.6e9 -1.34} {
    test nodal-shunt-c-[expr {$nodal_f / 1e9}] "S11 of a 1 pF shunt capacitor at [expr {$nodal_f / 1e9}] GHz is -jwCz0 / (2 + jwCz0)" -body {
        set x [expr {2 * $nodal_pi * $nodal_f * 1e-12 * 50}]
        set s11 [lindex [nodal::sparameters {{C cshunt in 0 1e-12} {R rload in 0 50}} $nodal_f in 50] 0 0]
        list [nodal_close [nodal::db $s11] [expr {20 * log10($x / sqrt(4 + $x ** 2))}]] \
            [nodal_close [expr {atan2([lindex $s11 1], [lindex $s11 0])}] [expr {atan(2 / $x) - $nodal_pi}]] \
            [format %.2f [nodal::db $s11]]
    } -result [list ok ok $nodal_db]
}

test nodal-series-l "a 2 nH series inductor at 10.6 GHz has the chain-matrix S" -body {
    nodal_match [nodal::sparameters {{L lseries in out 2e-9}} 10.6e9 {in out} 50] \
        [nodal_rows [rf::series_s [rf::inductor 2e-9 10.6e9]]]
} -result ok

# ACTIVE TWO-PORT
set nodal_gm 40e-3
set nodal_cf 30e-15
set nodal_ro 400.0
set nodal_active [list \
    [list G gm out 0 in 0 $nodal_gm] \
    [list C cf in out $nodal_cf] \
    [list R ro out 0 $nodal_ro]]

proc nodal_active_y {f} {
    global nodal_pi nodal_gm nodal_cf nodal_ro
    set feedback [list 0.0 [expr {2 * $nodal_pi * $f * $nodal_cf}]]
    list [list $feedback [rf::scale $feedback -1]] \
        [list [rf::sub [list $nodal_gm 0] $feedback] [rf::add [list [expr {1 / $nodal_ro}] 0] $feedback]]
}

test nodal-active-y "a transconductor with feedback capacitor has the hand Y" -body {
    nodal_match [nodal::admittance $nodal_active 6e9 {in out}] [nodal_active_y 6e9]
} -result ok

test nodal-active-s "a transconductor with feedback capacitor has the S of its hand Y" -body {
    nodal_match [nodal::sparameters $nodal_active 6e9 {in out} 50] \
        [nodal_rows [rf::s_from_y {*}[concat {*}[nodal_active_y 6e9]]]]
} -result ok

test nodal-g-polarity "a transconductor written with either pair of nodes reversed has the same Y" -body {
    lmap transconductor [list \
        [list G gm 0 out 0 in $nodal_gm] \
        [list G gm out 0 0 in [expr {-$nodal_gm}]] \
        [list G gm 0 out in 0 [expr {-$nodal_gm}]]] {
        nodal_match [nodal::admittance [lreplace $nodal_active 0 0 $transconductor] 6e9 {in out}] \
            [nodal_active_y 6e9]
    }
} -result {ok ok ok}

# KRON REDUCTION

# The T of arms a, b and c (shunt) has Y = [[b + c, -c], [-c, a + c]] / (ab + bc + ca).
test nodal-kron-t "a resistive T reduced onto its outer nodes, in either order, is the hand Y" -body {
    set network {{R ra left middle 10} {R rb middle right 20} {R rc middle 0 30}}
    set sum [expr {10 * 20 + 20 * 30 + 30 * 10.0}]
    set y [list [list [list [expr {50 / $sum}] 0] [list [expr {-30 / $sum}] 0]] \
        [list [list [expr {-30 / $sum}] 0] [list [expr {40 / $sum}] 0]]]
    set swapped [list [lreverse [lindex $y 1]] [lreverse [lindex $y 0]]]
    list [nodal_match [nodal::admittance $network 1e9 {left right}] $y] \
        [nodal_match [nodal::admittance $network 1e9 {right left}] $swapped]
} -result {ok ok}

# Node x is touched only by the output of g1 and comes first, so its diagonal
# is zero and needs a row exchange. KCL at x holds y at 0 V, and the port
# sees rport to ground.
test nodal-kron-pivot "a zero diagonal is solved by row exchange" -body {
    set network {{G g1 x 0 y 0 0.01} {G g2 y 0 x 0 0.02} {R rport a y 50}}
    nodal_match [nodal::admittance $network 1e9 {a}] {{{0.02 0}}}
} -result ok

# REFUSALS
set nodal_load {{R rload a 0 50}}
foreach {nodal_name nodal_call nodal_result} {
    kind {{Q q1 a 0 1}} {{NODAL REFUSED} {nodal: element 'q1' is of unknown kind 'Q'}}
    field {{R r1 a 0}} {{NODAL REFUSED} {nodal: element 'r1' has 4 fields, and kind R has 5}}
    number {{R r1 a 0 fifty}} {{NODAL REFUSED} {nodal: element 'r1' has value 'fifty', not a finite number}}
    zero {{R r1 a 0 0}} {{NODAL REFUSED} {nodal: element 'r1' has value 0, not above zero}}
    same {{R r1 a a 50}} {{NODAL REFUSED} {nodal: element 'r1' connects node 'a' to itself}}
    name {{R r1 a 0 50} {C r1 a 0 1e-12}} {{NODAL REFUSED} {nodal: element name 'r1' is given twice}}
} {
    test nodal-refuse-$nodal_name "an element is refused ($nodal_name)" -body {
        nodal_refusal nodal::sparameters $nodal_call 1e9 a 50
    } -result $nodal_result
}

test nodal-refuse-port "a port node that no element touches is refused" -body {
    nodal_refusal nodal::admittance $nodal_load 1e9 {b}
} -result {{NODAL REFUSED} {nodal: port node 'b' is touched by no element}}

test nodal-refuse-repeat "a port node given twice is refused" -body {
    nodal_refusal nodal::admittance $nodal_load 1e9 {a a}
} -result {{NODAL REFUSED} {nodal: port node 'a' is given twice}}

test nodal-refuse-frequency "a frequency of zero is refused" -body {
    nodal_refusal nodal::admittance $nodal_load 0 {a}
} -result {{NODAL REFUSED} {nodal: frequency '0' is not a number of hertz above zero}}

test nodal-singular "a floating node pair joined only by a capacitor is singular" -body {
    nodal_refusal nodal::admittance [concat $nodal_load {{C cfloat x y 1e-12}}] 1e9 {a}
} -result {{NODAL SINGULAR} {nodal: the matrix is singular at 1e+09 Hz}}
