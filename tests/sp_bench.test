package require tcltest 2.5
namespace import ::tcltest::*
source [file join $test_dir rf.tcl]

set sp_deck [file join $root benches sp.sp]

# NETWORKS
# Each gives its S-parameters at f from the values in its case netlist.
proc pad_s {f} {
    set values [rf::case_values pad_6db.spice]
    set loss [dict get $values loss]
    set z0 [dict get $values z0]
    set k [expr {sqrt($loss)}]
    set series [rf::resistor [expr {$z0 * ($k - 1) / ($k + 1)}]]
    set shunt [rf::inverse [rf::resistor [expr {2 * $z0 * $k / ($loss - 1)}]]]
    # The T pad is a series arm, a shunt arm and a series arm in a chain.
    set a [rf::add {1.0 0.0} [rf::mul $series $shunt]]
    set b [rf::add [rf::scale $series 2.0] [rf::mul [rf::mul $series $shunt] $series]]
    set d $a
    rf::s_from_chain $a $b $shunt $d
}

proc series_r_s {f} {
    rf::series_s [rf::resistor [dict get [rf::case_values series_50.spice] r]]
}

proc shunt_c_s {f} {
    rf::shunt_s [rf::inverse [rf::capacitor [dict get [rf::case_values shunt_1pf.spice] c] $f]]
}

proc shunt_l_s {f} {
    rf::shunt_s [rf::inverse [rf::inductor [dict get [rf::case_values shunt_1nh.spice] l] $f]]
}

proc series_l_s {f} {
    rf::series_s [rf::inductor [dict get [rf::case_values series_2nh.spice] l] $f]
}

proc series_c_s {f} {
    rf::series_s [rf::capacitor [dict get [rf::case_values series_1pf.spice] c] $f]
}

proc shunt_rc_s {f} {
    set values [rf::case_values shunt_rc.spice]
    rf::shunt_s [rf::inverse [rf::add [rf::resistor [dict get $values r]] \
        [rf::capacitor [dict get $values c] $f]]]
}

proc shunt_rl_s {f} {
    set values [rf::case_values shunt_rl.spice]
    rf::shunt_s [rf::inverse [rf::add [rf::resistor [dict get $values r]] \
        [rf::inductor [dict get $values l] $f]]]
}

# The controlled source drives its current out of RFOUT, so Y21 is +gm.
proc active_s {name f} {
    set values [rf::case_values $name]
    set conductance [list [expr {1.0 / [dict get $values r]}] 0.0]
    set feedback [rf::inverse [rf::capacitor [dict get $values cf] $f]]
    rf::s_from_y [rf::add $conductance $feedback] [rf::scale $feedback -1.0] \
        [rf::sub [list [dict get $values gm] 0.0] $feedback] [rf::add $conductance $feedback]
}

# The controlled source drives its current into RFOUT, so Y21 is -gm.
proc active_low_s {f} {
    set values [rf::case_values active_k_low.spice]
    set feedback [list [expr {1.0 / [dict get $values rf]}] 0.0]
    set shunt [list [expr {1.0 / [dict get $values r]}] 0.0]
    set loss [rf::inverse [rf::add [rf::resistor [dict get $values rl]] [rf::capacitor [dict get $values cl] $f]]]
    rf::s_from_y [rf::add [rf::add $shunt $feedback] $loss] [rf::scale $feedback -1.0] \
        [rf::sub [list [expr {-[dict get $values gm]}] 0.0] $feedback] [rf::add $shunt $feedback]
}

# Every figure of the deck on one network against the same figure worked
# from its S-parameters. S-parameters in dB are held to 0.05 dB, K and
# |Delta| to 0.5%.
proc sp_case {name command args} {
    global sp_deck
    lassign [rf::run sp_$name $sp_deck [rf::case $name.spice] {*}$args] status found output
    if {$status != 0} {
        return "status $status: $output"
    }
    set expected [rf::sp_figures $command]
    set misses {}
    dict for {figure value} $expected {
        if {$figure in {k_min delta_max}} {
            set result [rf::near $found $figure $value 0.5%]
        } elseif {$figure eq "s11_max_db" || $figure eq "s22_max_db"} {
            # A matched port is far below any limit, where dB has no meaning to 0.05.
            set result [expr {$value < -100 && [dict exists $found $figure]
                && [dict get $found $figure] < -100 ? "ok" : [rf::near $found $figure $value 0.05]}]
        } else {
            set result [rf::near $found $figure $value 0.05]
        }
        if {$result ne "ok"} {
            lappend misses $result
        }
    }
    if {[llength $misses]} {
        return [join $misses "; "]
    }
    return ok
}

# One figure at the band's two edges, worked by hand.
proc edge_db {command part f} {
    rf::db [lindex [{*}$command $f] [lsearch {s11 s12 s21 s22} $part]]
}

# WHOLE DECK ON EACH NETWORK
foreach {name command} {
    pad_6db pad_s
    series_50 series_r_s
    shunt_1pf shunt_c_s
    shunt_1nh shunt_l_s
    series_2nh series_l_s
    series_1pf series_c_s
    shunt_rc shunt_rc_s
    shunt_rl shunt_rl_s
} {
    test sp-$name "every sp figure of $name at tt is its hand value" -body {
        sp_case $name $command -corner tt
    } -result ok
}

test sp-active-k "K of the active network dips below 1 inside the range, at its hand value" -body {
    list [sp_case active_k {active_s active_k.spice} -corner tt] \
        [expr {[dict get [rf::sp_figures {active_s active_k.spice}] k_min] < 1}]
} -result {ok 1}

test sp-active-k-edge "K falling to 30 GHz is read at 30 GHz, not at the last log point" -body {
    set k_end [lindex [rf::rollett [active_s active_k_edge.spice 30e9]] 0]
    set k_last [lindex [rf::rollett [active_s active_k_edge.spice [lindex [rf::stability_range] end-1]]] 0]
    lassign [rf::run sp_active_k_edge $sp_deck [rf::case active_k_edge.spice] -corner tt] status found
    list $status [rf::near $found k_min $k_end 0.1%] [expr {($k_last - $k_end) / $k_end > 0.002}]
} -result {0 ok 1}

test sp-active-k-low "K rising with frequency is read at 0.1 GHz" -body {
    set k_start [lindex [rf::rollett [active_low_s 0.1e9]] 0]
    set k_band [lindex [rf::rollett [active_low_s 3.1e9]] 0]
    list [sp_case active_k_low active_low_s -corner tt] [expr {$k_band - $k_start > 0.1}]
} -result {ok 1}

# HAND VALUES OF THE PLAN
test sp-pad-hand "the 6 dB pad gives S21 -6.02 dB, K 2.125 and |Delta| 0.25" -body {
    set loss [dict get [rf::case_values pad_6db.spice] loss]
    lassign [rf::run sp_pad_hand $sp_deck [rf::case pad_6db.spice] -corner ff_hot -param lfeed=1e-9] status found
    list $status [rf::near $found s21_min_db [expr {-10 * log10($loss)}] 0.05] \
        [rf::near $found k_min [expr {($loss ** 2 + 1) / (2 * $loss)}] 0.5%] \
        [rf::near $found delta_max [expr {1.0 / $loss}] 0.5%]
} -result {0 ok ok ok}

test sp-series-hand "the series 50 ohm gives S21 -3.52 dB and S11 -9.54 dB" -body {
    set r [dict get [rf::case_values series_50.spice] r]
    lassign [rf::run sp_series_hand $sp_deck [rf::case series_50.spice] -corner tt -param lfeed=0] status found
    list $status [rf::near $found s21_min_db [expr {20 * log10(100.0 / (100 + $r))}] 0.05] \
        [rf::near $found s11_max_db [expr {20 * log10($r / (100.0 + $r))}] 0.05]
} -result {0 ok ok}

# EDGES OF THE BAND
# Each pair puts the worst value at opposite edges, so a window that misses
# an edge or a max taken for a min fails one of them.
foreach {name command figure part worst best} {
    shunt_1pf shunt_c_s s11_max_db s11 10.6e9 3.1e9
    shunt_1nh shunt_l_s s11_max_db s11 3.1e9 10.6e9
    series_2nh series_l_s s21_min_db s21 10.6e9 3.1e9
    series_1pf series_c_s s21_min_db s21 3.1e9 10.6e9
    series_2nh series_l_s s12_max_db s12 3.1e9 10.6e9
    series_1pf series_c_s s12_max_db s12 10.6e9 3.1e9
} {
    test sp-edge-$name-$figure "$figure of $name is read at [expr {$worst / 1e9}] GHz" -body {
        set at_worst [edge_db $command $part $worst]
        set at_best [edge_db $command $part $best]
        lassign [rf::run sp_edge_${name}_$figure $sp_deck [rf::case $name.spice] -corner tt] status found
        list $status [rf::near $found $figure $at_worst 0.05] [expr {abs($at_worst - $at_best) > 0.5}]
    } -result {0 ok 1}
}

test sp-dr8 "the matched line with 1 pF gives S11 -7.17 dB at 3.1 GHz and -1.34 dB at 10.6 GHz" -body {
    list [format %.2f [edge_db shunt_c_s s11 3.1e9]] [format %.2f [edge_db shunt_c_s s11 10.6e9]] \
        [rf::near [lindex [rf::run sp_dr8 $sp_deck [rf::case shunt_1pf.spice] -corner tt] 1] s11_max_db -1.34 0.05]
} -result {-7.17 -1.34 ok}

# Delta's worst lies at 0.1 GHz for one and at 30 GHz for the other.
test sp-delta-order "delta_max is the greatest |Delta| over the range in both orders" -body {
    set rc [lmap f {0.1e9 30e9} {lindex [rf::rollett [shunt_rc_s $f]] 1}]
    set rl [lmap f {0.1e9 30e9} {lindex [rf::rollett [shunt_rl_s $f]] 1}]
    list [expr {[lindex $rc 0] > [lindex $rc 1]}] [expr {[lindex $rl 0] < [lindex $rl 1]}]
} -result {1 1}

# RUNS THAT CANNOT GIVE A FIGURE
test sp-unilateral "a network with S12 = 0 has no finite K and fails the run" -body {
    lassign [rf::run sp_unilateral $sp_deck [rf::case unilateral.spice] -corner tt \
        -expect k_min,delta_max,s21_min_db] status found output
    list $status [dict exists $found k_min] [string match {*k_min*} $output]
} -result {1 0 1}

# Every RF deck, on a DUT that is missing, on one that is cut, and with a
# figure expected that it never prints.
foreach {bench good printed} {sp pad_6db s21_min_db noise pad_6db nf_max_db iip3 cubic iip3_dbm} {
    set deck [file join $root benches $bench.sp]
    test $bench-dut-missing "the $bench deck refuses a DUT netlist that is not there" -body {
        lassign [rf::run ${bench}_dut_missing $deck [rf::case nowhere.spice] -corner tt] status found output
        list $status [dict size $found] [string match {*no DUT netlist at*} $output]
    } -result {2 0 1}

    test $bench-dut-garbled "the $bench deck refuses a DUT netlist cut before its .ends" -body {
        lassign [rf::run ${bench}_dut_garbled $deck [rf::case garbled.spice] -corner tt] status found output
        list $status [dict size $found] [string match {*ends inside the .subckt*} $output]
    } -result {2 0 1}

    test $bench-expect-unprinted "the $bench run fails when a figure that signoff expects is never printed" -body {
        lassign [rf::run ${bench}_expect_unprinted $deck [rf::case $good.spice] -corner tt \
            -expect $printed,gain_db] status found output
        list $status [string match {*figure gain_db was not printed*} $output]
    } -result {1 1}
}

# CALIBRATION RUN
test calibrate-unknown-file "make calibrate's runner refuses a name that is no test file, before it deletes anything" -body {
    set marker [file join $scratch rf marker]
    file mkdir [file dirname $marker]
    close [open $marker w]
    lassign [run_status tclsh [file join $root tests all.tcl] sp_bench nowhere] status output
    list $status [string match {*'nowhere' is not a test file*} $output] [file exists $marker]
} -result {1 1 1}

test calibrate-file-twice "make calibrate's runner refuses a file named twice" -body {
    lassign [run_status tclsh [file join $root tests all.tcl] sp_bench sp_bench] status output
    list $status [string match {*'sp_bench' is not a test file, or is named twice*} $output]
} -result {1 1}
