namespace eval rf {
    variable z0 50.0
    variable t0 290.0
    variable cases [file join $::test_dir cases benches]
}

proc rf::case {name} {
    variable cases
    file join $cases $name
}

# The .param values of a case netlist, which hold its element values.
proc rf::case_values {name} {
    set channel [open [case $name] r]
    set text [read $channel]
    close $channel
    set values [dict create]
    foreach {- assignments} [regexp -all -inline -line {^\s*\.param\s+(.*)$} $text] {
        foreach {- key value} [regexp -all -inline {(\w+)=(\S+)} $assignments] {
            if {![string is double -strict $value]} {
                error "[case $name]: .param $key=$value is not a plain number"
            }
            dict set values $key [expr {double($value)}]
        }
    }
    return $values
}

# Runs one deck through the runner. Returns the exit status, the figures
# printed and the whole output.
proc rf::run {name deck dut args} {
    global root scratch
    set run_dir [file join $scratch rf $name]
    lassign [run_status tclsh [file join $root scripts bench.tcl] -deck $deck -dut $dut \
        -dir $run_dir {*}$args] status output
    set found [dict create]
    foreach {- figure value} [regexp -all -line -inline {^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$} $output] {
        dict set found $figure $value
    }
    return [list $status $found $output]
}

# ok, or the figure against its expected value when they are further apart
# than the tolerance (absolute, or relative with a trailing %).
proc rf::near {found figure expected tolerance} {
    if {![dict exists $found $figure]} {
        return "$figure was not printed"
    }
    set value [dict get $found $figure]
    if {[string match *% $tolerance]} {
        set limit [expr {abs($expected) * [string trimright $tolerance %] / 100.0}]
    } else {
        set limit $tolerance
    }
    if {![string is double -strict $value] || abs($value - $expected) > $limit} {
        return "$figure = $value, expected [format %.4f $expected]"
    }
    return ok
}

# FREQUENCY GRIDS
# The band as the sp and noise benches sweep it, and the stability range as
# a log sweep of 100 points a decade from 0.1 GHz with 30 GHz added.
proc rf::band {} {
    set grid {}
    for {set step 0} {$step <= 150} {incr step} {
        lappend grid [expr {3.1e9 + $step * 0.05e9}]
    }
    return $grid
}

proc rf::stability_range {} {
    set grid {}
    for {set step 0} {0.1e9 * 10 ** ($step / 100.0) <= 30e9} {incr step} {
        lappend grid [expr {0.1e9 * 10 ** ($step / 100.0)}]
    }
    lappend grid 30e9
}

# COMPLEX ARITHMETIC
# A complex number is the list {re im}.
proc rf::add {a b} {list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]}
proc rf::sub {a b} {list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]}
proc rf::mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}
proc rf::div {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]
}
proc rf::scale {a factor} {list [expr {[lindex $a 0] * $factor}] [expr {[lindex $a 1] * $factor}]}
proc rf::mag {a} {expr {hypot([lindex $a 0], [lindex $a 1])}}
proc rf::db {a} {expr {20 * log10([mag $a])}}

# Impedances and admittances of ideal elements at f
proc rf::inductor {henry f} {list 0.0 [expr {2 * acos(-1) * $f * $henry}]}
proc rf::capacitor {farad f} {list 0.0 [expr {-1.0 / (2 * acos(-1) * $f * $farad)}]}
proc rf::resistor {ohm} {list [expr {double($ohm)}] 0.0}
proc rf::inverse {a} {div {1.0 0.0} $a}

# S-PARAMETERS
# Of a series impedance or a shunt admittance between 50 ohm ports, through
# the chain matrix, and of a two-port given by its admittances.
proc rf::series_s {impedance} {
    s_from_chain {1.0 0.0} $impedance {0.0 0.0} {1.0 0.0}
}

proc rf::shunt_s {admittance} {
    s_from_chain {1.0 0.0} {0.0 0.0} $admittance {1.0 0.0}
}

proc rf::s_from_chain {a b c d} {
    variable z0
    set b [scale $b [expr {1.0 / $z0}]]
    set c [scale $c $z0]
    set den [add [add $a $b] [add $c $d]]
    set s11 [div [sub [add $a $b] [add $c $d]] $den]
    set s12 [div [scale [sub [mul $a $d] [mul $b $c]] 2.0] $den]
    set s21 [div {2.0 0.0} $den]
    set s22 [div [add [sub $b $a] [sub $d $c]] $den]
    list $s11 $s12 $s21 $s22
}

proc rf::s_from_y {y11 y12 y21 y22} {
    variable z0
    lassign [lmap y [list $y11 $y12 $y21 $y22] {scale $y $z0}] y11 y12 y21 y22
    set one {1.0 0.0}
    set product [mul $y12 $y21]
    set den [sub [mul [add $one $y11] [add $one $y22]] $product]
    set s11 [div [add [mul [sub $one $y11] [add $one $y22]] $product] $den]
    set s12 [div [scale $y12 -2.0] $den]
    set s21 [div [scale $y21 -2.0] $den]
    set s22 [div [add [mul [add $one $y11] [sub $one $y22]] $product] $den]
    list $s11 $s12 $s21 $s22
}

# Rollett's K and |Delta| of one set of S-parameters
proc rf::rollett {s} {
    lassign $s s11 s12 s21 s22
    set delta [mag [sub [mul $s11 $s22] [mul $s12 $s21]]]
    set k [expr {(1 - [mag $s11] ** 2 - [mag $s22] ** 2 + $delta ** 2) / (2 * [mag [mul $s12 $s21]])}]
    list $k $delta
}

# The sp bench's figures from a command that gives the S-parameters at f
proc rf::sp_figures {command} {
    set curves [dict create]
    foreach f [band] {
        set s [{*}$command $f]
        foreach name {s11 s12 s21 s22} value $s {
            dict lappend curves $name [db $value]
        }
        dict lappend curves power [expr {[mag [lindex $s 2]] ** 2}]
    }
    set s21 [dict get $curves s21]
    set power [dict get $curves power]
    set figures [dict create \
        s21_min_db [tcl::mathfunc::min {*}$s21] \
        s21_avg_db [expr {10 * log10([tcl::mathop::+ {*}$power] / [llength $power])}] \
        s21_ripple_db [expr {[tcl::mathfunc::max {*}$s21] - [tcl::mathfunc::min {*}$s21]}] \
        s11_max_db [tcl::mathfunc::max {*}[dict get $curves s11]] \
        s22_max_db [tcl::mathfunc::max {*}[dict get $curves s22]] \
        s12_max_db [tcl::mathfunc::max {*}[dict get $curves s12]]]
    set ks {}
    set deltas {}
    foreach f [stability_range] {
        lassign [rollett [{*}$command $f]] k delta
        lappend ks $k
        lappend deltas $delta
    }
    dict set figures k_min [tcl::mathfunc::min {*}$ks]
    dict set figures delta_max [tcl::mathfunc::max {*}$deltas]
    return $figures
}

# The noise bench's figures from a command that gives the noise factor at f
proc rf::noise_figures {command} {
    set factors [lmap f [band] {{*}$command $f}]
    dict create \
        nf_max_db [expr {10 * log10([tcl::mathfunc::max {*}$factors])}] \
        nf_avg_db [expr {10 * log10([tcl::mathop::+ {*}$factors] / [llength $factors])}]
}

# A locked corner's temperature in kelvin
proc rf::kelvin {corner} {
    global root
    set channel [open [file join $root signoff lna.limits.toml] r]
    set lines [split [read $channel] \n]
    close $channel
    set name ""
    foreach line $lines {
        regexp {^name = "(.*)"$} $line -> name
        if {$name eq $corner && [regexp {^temp = (\S+)$} $line -> celsius]} {
            return [expr {$celsius + 273.15}]
        }
    }
    error "corner $corner has no temperature in the lock"
}
