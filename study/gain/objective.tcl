package require textfile

namespace eval gain {
    # Our targets, not the specification's: M1 at least 100 mV above vdss1 at
    # every case of the bias table, and the worst mismatch sample within
    # 9.7 mW at every 1.26 V case (the specification's limit is 10 mW).
    variable headroom_min_mv 100
    variable pdc_target_mw 9.7

    # A missed row costs this many dB of S21 a unit of its miss, so that the
    # search can walk back from an infeasible design. Headroom counts a unit
    # a 10 mV.
    variable penalty_weight 4.0
    variable rf_figures {s21_min_db s11_max_db s22_max_db nf_max_db k_min delta_max}
}

# Figures printed by a bench run as "name = value", each once and each a
# finite number, and every expected name present
proc gain::parse_figures {text expected what} {
    set figures [dict create]
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$} [string trim $line] -> name value]} {
            refuse "$what: cannot read '[string trim $line]'"
        }
        if {[dict exists $figures $name]} {
            refuse "$what: $name is printed twice"
        }
        if {![textfile::is_number $value]} {
            refuse "$what: $name '$value' is not a finite number"
        }
        dict set figures $name $value
    }
    foreach name $expected {
        if {![dict exists $figures $name]} {
            refuse "$what: $name was not printed"
        }
    }
    return $figures
}

# The limits that the search holds, all from the specification
proc gain::limits {spec} {
    set binding [dict get $spec binding]
    dict create \
        s21_min_db [dict get $binding s21_min_db] \
        s11_max_db [dict get $binding s11_max_db] \
        s22_max_db [dict get $binding s22_max_db] \
        nf_max_db [dict get $binding nf_max_db] \
        k_min [dict get $binding k_min] \
        delta_max [dict get $binding delta_max]
}

# SCORE
# cases is a dict from a case name (corner and feed) to its RF figures, and
# margins a dict from a bias-table point to M1's VDS margin in mV. The score
# is the lowest S21 over every case, less the weighted misses. Ties keep the
# first case in the order given.
proc gain::score {cases margins limits} {
    variable headroom_min_mv
    variable penalty_weight
    variable rf_figures
    if {[dict size $cases] == 0} {
        refuse "no RF case to score"
    }
    if {[dict size $margins] == 0} {
        refuse "no headroom point to score"
    }
    set worst ""
    set misses {}
    set penalty 0.0
    dict for {case figures} $cases {
        foreach name $rf_figures {
            if {![dict exists $figures $name] || ![textfile::is_number [dict get $figures $name]]} {
                refuse "case $case has no number for $name"
            }
        }
        dict with figures {
            if {$worst eq "" || $s21_min_db < [lindex $worst 1]} {
                set worst [list $case $s21_min_db]
            }
            foreach {name value excess} [list \
                    s11_max_db $s11_max_db [expr {$s11_max_db - [dict get $limits s11_max_db]}] \
                    s22_max_db $s22_max_db [expr {$s22_max_db - [dict get $limits s22_max_db]}] \
                    nf_max_db $nf_max_db [expr {$nf_max_db - [dict get $limits nf_max_db]}] \
                    k_min $k_min [expr {10 * ([dict get $limits k_min] - $k_min)}] \
                    delta_max $delta_max [expr {10 * ($delta_max - [dict get $limits delta_max])}]] {
                set strict [expr {$name in {k_min delta_max}}]
                if {$excess > 0 || ($strict && $excess == 0)} {
                    lappend misses [list $case $name $value]
                    set penalty [expr {$penalty + max($excess, 1e-6)}]
                }
            }
        }
    }
    set least ""
    dict for {point margin} $margins {
        if {![textfile::is_number $margin]} {
            refuse "point $point has no number for its headroom"
        }
        if {$least eq "" || $margin < [lindex $least 1]} {
            set least [list $point $margin]
        }
        if {$margin < $headroom_min_mv} {
            lappend misses [list $point margin1_mv $margin]
            set penalty [expr {$penalty + ($headroom_min_mv - $margin) / 10.0}]
        }
    }
    set s21 [lindex $worst 1]
    dict create \
        score [expr {$s21 - $penalty_weight * $penalty}] \
        s21_worst_db $s21 s21_worst_case [lindex $worst 0] \
        meets [expr {[llength $misses] == 0}] \
        s21_meets [expr {$s21 >= [dict get $limits s21_min_db]}] \
        misses $misses \
        headroom_least_mv [lindex $least 1] headroom_least_point [lindex $least 0]
}

# BOUNDS OF A DESIGN CURRENT
# The worst-sample Pdc at the locked corners of the highest supply and at
# the other points of that supply, and M1's least headroom at the slow cold
# points of the lowest supply, each as {value point passes|breaks}. Ties keep
# the first point of the table.
proc gain::current_bounds {result} {
    variable corners
    variable table
    variable headroom_min_mv
    variable pdc_target_mw
    set design_ma [dict get $result design current_ma]
    set locked [lmap {name corner} $corners {dict get $corner point}]
    set supplies [lmap point [biastable::points $table] {dict get $table runs $point vdd}]
    set highest [tcl::mathfunc::max {*}$supplies]
    set lowest [tcl::mathfunc::min {*}$supplies]
    set worst_locked {}
    set worst_crossing {}
    set least_headroom {}
    foreach point [biastable::points $table] {
        set run [dict get $table runs $point]
        if {[dict get $run vdd] == $highest} {
            set pdc [biastable::pdc_mw $table $point $design_ma]
            set which [expr {$point in $locked ? "worst_locked" : "worst_crossing"}]
            if {[set $which] eq "" || $pdc > [lindex [set $which] 0]} {
                set $which [list $pdc $point]
            }
        }
        if {[dict get $run process] eq "ss" && [dict get $run temp] < 0 && [dict get $run vdd] == $lowest} {
            if {![dict exists $result margins $point]} {
                refuse "the result has no headroom at $point"
            }
            set margin [dict get $result margins $point]
            if {$least_headroom eq "" || $margin < [lindex $least_headroom 0]} {
                set least_headroom [list $margin $point]
            }
        }
    }
    foreach which {worst_locked worst_crossing} {
        lappend $which [expr {[lindex [set $which] 0] <= $pdc_target_mw ? "passes" : "breaks"}]
    }
    lappend least_headroom [expr {[lindex $least_headroom 0] >= $headroom_min_mv ? "passes" : "breaks"}]
    list $worst_locked $worst_crossing $least_headroom
}
