package require tcltest 2.5
namespace import ::tcltest::*
source [file join $test_dir rf.tcl]

lappend auto_path [file join $root lib]
package require lnaspec
package require biastable
package require spiral
set gain_study_dir [file join $root study gain]
source [file join $gain_study_dir design.tcl]
source [file join $gain_study_dir objective.tcl]
source [file join $gain_study_dir evaluate.tcl]
set gain_study_scratch [file join $scratch gain_study]
file delete -force $gain_study_scratch
file mkdir $gain_study_scratch
set gain_study_setup [catch {gain::setup $root} gain_study_message]
set gain_study_start [file join $gain_study_dir starts note_6ma.tcl]

test gain_study-setup "the study reads the specification, the spiral family and the bias table" -body {
    list $gain_study_setup [llength $gain::corners] $gain::feeds [llength $gain::headroom_points]
} -result {0 8 {0 1} 19}

# OBJECTIVE OVER CORNERS AND FEEDS
# Every case meets every row, and the cases differ in S21 alone.
proc gain_study_case {s21 args} {
    dict merge [dict create s21_min_db $s21 s11_max_db -12 s22_max_db -10 nf_max_db 4 k_min 1.5 delta_max 0.5] $args
}

proc gain_study_margins {args} {
    dict merge [dict create ss_bcs_m40_1v14 150 ss_wcs_m40_1v14 170] $args
}

test gain_study-worst-first "the lowest S21 is picked when it comes first" -body {
    set result [gain::score [dict create tt/0nH [gain_study_case 9.1] ff_hot/1nH [gain_study_case 10.4]] \
        [gain_study_margins] $gain::limits]
    list [dict get $result s21_worst_db] [dict get $result s21_worst_case] [dict get $result meets] [dict get $result score]
} -result {9.1 tt/0nH 1 9.1}

test gain_study-worst-last "the lowest S21 is picked when it comes last" -body {
    set result [gain::score [dict create tt/0nH [gain_study_case 10.4] ff_hot/1nH [gain_study_case 9.1]] \
        [gain_study_margins] $gain::limits]
    list [dict get $result s21_worst_db] [dict get $result s21_worst_case] [dict get $result s21_meets]
} -result {9.1 ff_hot/1nH 0}

test gain_study-headroom-least "the least headroom is picked in both orders" -body {
    set first [gain::score [dict create tt/0nH [gain_study_case 11]] \
        [dict create ss_bcs_m40_1v14 120 ss_wcs_m40_1v14 140] $gain::limits]
    set second [gain::score [dict create tt/0nH [gain_study_case 11]] \
        [dict create ss_bcs_m40_1v14 140 ss_wcs_m40_1v14 120] $gain::limits]
    list [dict get $first headroom_least_point] [dict get $second headroom_least_point]
} -result {ss_bcs_m40_1v14 ss_wcs_m40_1v14}

# LIMITS
# Each row a hair past the specification's limit fails the design, and a hair
# inside passes it. K and |Delta| pass only strictly.
foreach {row past inside} {
    s11_max_db -9.99 -10.01
    s22_max_db -7.99 -8.01
    nf_max_db 5.01 4.99
    k_min 1.0 1.001
    delta_max 1.0 0.999
} {
    test gain_study-limit-$row "$row just past its limit fails and just inside passes" -body {
        set verdicts {}
        foreach value [list $past $inside] {
            set result [gain::score [dict create ss_hot/1nH [gain_study_case 11 $row $value]] \
                [gain_study_margins] $gain::limits]
            lappend verdicts [dict get $result meets]
        }
        set verdicts
    } -result {0 1}
}

test gain_study-limit-headroom "a VDS1 margin just under 100 mV fails and just over passes" -body {
    lmap margin {99.9 100.1} {
        dict get [gain::score [dict create tt/0nH [gain_study_case 11]] \
            [gain_study_margins ss_bcs_m40_1v14 $margin] $gain::limits] meets
    }
} -result {0 1}

test gain_study-limits-from-spec "the limits are the specification's" -body {
    set binding [dict get [lnaspec::read [file join $root spec uwb_lna.tcl]] binding]
    lmap name {s21_min_db s11_max_db s22_max_db nf_max_db k_min delta_max} {
        expr {[dict get $gain::limits $name] == [dict get $binding $name]}
    }
} -result {1 1 1 1 1 1}

test gain_study-penalty "a miss lowers the score below the lowest S21" -body {
    set result [gain::score [dict create tt/0nH [gain_study_case 11 s11_max_db -9.5]] \
        [gain_study_margins] $gain::limits]
    list [dict get $result meets] [expr {[dict get $result score] < 11}] [dict get $result misses]
} -result {0 1 {{tt/0nH s11_max_db -9.5}}}

# NGSPICE OUTPUT
test gain_study-output-missing "a figure that was not printed is refused" -body {
    gain::parse_figures "s21_min_db_a = 9.5\n" {s21_min_db_a s21_min_db_b} "rf at tt"
} -returnCodes error -result {gain: rf at tt: s21_min_db_b was not printed}

test gain_study-output-nan "a figure that is not a number is refused" -body {
    gain::parse_figures "s21_min_db_a = nan\n" {s21_min_db_a} "rf at tt"
} -returnCodes error -result {gain: rf at tt: s21_min_db_a 'nan' is not a finite number}

test gain_study-output-garbled "a line that is not a figure is refused" -body {
    gain::parse_figures "s21_min_db_a = 9.5\nbench: see run.log\n" {s21_min_db_a} "rf at tt"
} -returnCodes error -result {gain: rf at tt: cannot read 'bench: see run.log'}

test gain_study-output-twice "a figure printed twice is refused" -body {
    gain::parse_figures "k_min_a = 1.2\nk_min_a = 1.3\n" {k_min_a} "rf at tt"
} -returnCodes error -result {gain: rf at tt: k_min_a is printed twice}

test gain_study-score-missing "a case without one of its figures is refused" -body {
    gain::score [dict create tt/0nH [dict remove [gain_study_case 11] nf_max_db]] [gain_study_margins] $gain::limits
} -returnCodes error -result {gain: case tt/0nH has no number for nf_max_db}

test gain_study-failed-run "a candidate whose runs fail is not scored" -body {
    set design [gain::read_design $gain_study_start $gain::family]
    set saved $gain::paths
    dict set gain::paths spiral_lib [file join $gain_study_scratch no_such_model.lib]
    set result [lindex [gain::evaluate [list $design] [file join $gain_study_scratch failed] 2] 0]
    set gain::paths $saved
    list [dict get $result ran] [string match "*failed*" [dict get $result reason]]
} -result {0 1}

# LOWEST S21 OVER THE BAND
# rf.sp on a series element in place of the LNA. The inductor's S21 is
# lowest at the upper band edge and the capacitor's at the lower one.
proc gain_study_rf {name} {
    global root gain_study_dir
    lassign [rf::run gain_$name [file join $gain_study_dir rf.sp] [rf::case $name.spice] \
        -corner tt -param lfeed_a=0 -param lfeed_b=1e-09] status found output
    if {$status} {
        return "status $status: $output"
    }
    return $found
}

test gain_study-band-inductor "rf.sp takes the lowest S21 of a series inductor at 10.6 GHz" -body {
    set found [gain_study_rf series_2nh]
    set l [dict get [rf::case_values series_2nh.spice] l]
    set expected [rf::db [lindex [rf::series_s [rf::inductor $l 10.6e9]] 2]]
    list [rf::near $found s21_min_db_a $expected 0.01] [rf::near $found s21_min_db_b $expected 0.01]
} -result {ok ok}

test gain_study-band-capacitor "rf.sp takes the lowest S21 of a series capacitor at 3.1 GHz" -body {
    set found [gain_study_rf series_1pf]
    set c [dict get [rf::case_values series_1pf.spice] c]
    set expected [rf::db [lindex [rf::series_s [rf::capacitor $c 3.1e9]] 2]]
    list [rf::near $found s21_min_db_a $expected 0.01] [rf::near $found s21_min_db_b $expected 0.01]
} -result {ok ok}

# SECOND SIMULATION
# rf.sp runs both feeds side by side in one run. Its figures must equal
# those of the signed-off benches, each run alone on the same LNA.
test gain_study-benches "rf.sp gives the figures of benches/sp.sp and benches/noise.sp" -body {
    set design [gain::read_design $gain_study_start $gain::family]
    set dut [gain::write_netlist $design [file join $gain_study_scratch benches]]
    set istack istack=[expr {[biastable::stack_ma $gain::table ss_wcs_85_1v14 [dict get $design current_ma]] * 1e-3}]
    lassign [rf::run gain_side [file join $gain_study_dir rf.sp] $dut -corner ss_hot \
        -param lfeed_a=0 -param lfeed_b=1e-09 -param $istack] status side
    set gain_study_misses {}
    foreach {copy feed} {a 0 b 1e-09} {
        foreach deck {sp noise} {
            lassign [rf::run gain_${deck}_$copy [file join $root benches $deck.sp] $dut -corner ss_hot \
                -param lfeed=$feed -param $istack] status alone
            foreach figure {s21_min_db s11_max_db s22_max_db k_min delta_max nf_max_db} {
                if {[dict exists $alone $figure]
                        && abs([dict get $alone $figure] - [dict get $side ${figure}_$copy]) > 1e-3} {
                    lappend gain_study_misses "$figure at $feed: [dict get $side ${figure}_$copy] against [dict get $alone $figure]"
                }
            }
        }
    }
    set gain_study_misses
} -result {}

# IDEAL BIAS AND HEADROOM
# The servo sets the stack current, and VDS1 is what the gate of M2 at VDD
# leaves after VGS2 and the DC drops of LD1 and LS1, worked here by hand.
test gain_study-headroom-hand "the headroom deck's VDS1 follows from VGS2 and the spirals' drops" -body {
    set design [gain::read_design $gain_study_start $gain::family]
    set dut [file join $gain_study_scratch benches lna.spice]
    set deck [file join $gain_study_scratch headroom_hand.sp]
    set channel [open [file join $gain_study_dir headroom.sp] r]
    set text [read $channel]
    close $channel
    set text [string map [list {echo "margin2_mv = $&margin2_mv"} \
        "echo \"margin2_mv = \$&margin2_mv\"\nlet vgs2_mv = (v(xdut.g2) - v(xdut.s2)) * 1000\necho \"vgs2_mv = \$&vgs2_mv\"" \
        benches/feed.inc [file join $root benches feed.inc]] $text]
    set channel [open $deck w]
    puts -nonewline $channel $text
    close $channel
    lassign [rf::run gain_headroom $deck $dut -corner tt -param istack=0.00579] status found output
    set ohms [expr {[dict get $gain::family [dict get $design ld1] r_ohm] + [dict get $gain::family [dict get $design ls1] r_ohm]}]
    set supply_mv [expr {1200 - 0.1 * [dict get $found istack_ma]}]
    set expected [expr {$supply_mv - [dict get $found vgs2_mv] - [dict get $found istack_ma] * $ohms}]
    list $status [expr {abs([dict get $found istack_ma] - 5.79) < 0.012}] \
        [expr {abs([dict get $found vds1_mv] - $expected) < 1.0}]
} -result {0 1 1}

# RERUN
test gain_study-rerun "a short search reruns to the same result from the same seed" -body {
    set outputs {}
    foreach run {first second} {
        set out [file join $gain_study_scratch rerun_$run.tcl]
        lassign [run_status tclsh [file join $gain_study_dir search.tcl] -design $gain_study_start -out $out \
            -name test_rerun_$run -seed 5 -evaluations 5 -batch 2 -workers 2] status output
        set channel [open $out r]
        lappend outputs [read $channel]
        close $channel
    }
    list $status [expr {[lindex $outputs 0] eq [lindex $outputs 1]}] [regexp {evaluations 5\M} [lindex $outputs 0]]
} -result {0 1 1}

# READERS
# One-change copies of the starting design, each refused with exit status 2
# and no result written.
foreach {name replacements message} {
    unknown_key {{rdec_ohm 7} {rdec_ohm 7
rfeed_ohm 1}} {unknown key rfeed_ohm}
    repeated_key {{cin_pf 3.6} {cin_pf 3.6
cin_pf 2}} {cin_pf is given twice}
    missing_key {{co_pf 5
} {}} {has no co_pf}
    fraction {{m1_fingers 78} {m1_fingers 78.5}} {m1_fingers '78.5' is not a whole number from 8 to 400}
    too_many {{m1_fingers 78} {m1_fingers 401}} {m1_fingers '401' is not a whole number from 8 to 400}
    unit_suffix {{rfb_ohm 192} {rfb_ohm 192ohm}} {rfb_ohm '192ohm' is not a number from 20 to 5000}
    decimal_comma {{cfb_pf 3.9} {cfb_pf 3,9}} {cfb_pf '3,9' is not a number from 0.05 to 50}
    no_spiral {{ld1 t3_d110_w8} {ld1 spiral_3_100}} {ld1 'spiral_3_100' is not in the spiral family}
    body_word {{m2_body vss} {m2_body bulk}} {m2_body 'bulk' is not one of vss, source}
    garbled {{lout t1_d150_w8} {lout "t1_d150_w8}} {garbled}
} {
    test gain_study-design-$name "a design with $name is refused" -body {
        set path [write_variant $gain_study_start [file join $gain_study_scratch designs $name.tcl] $replacements]
        set out [file join $gain_study_scratch designs $name.out]
        lassign [run_status tclsh [file join $gain_study_dir search.tcl] -design $path -out $out \
            -name test_refused -evaluations 1] status output
        list $status [string match "*$message*" $output] [file exists $out]
    } -result {2 1 0}
}

foreach {name arguments message} {
    vary_absent {-vary rlg2_ohm} {-vary names rlg2_ohm, which the search cannot vary in this design}
    method {-method anneal} {-method 'anneal' is not es or pattern}
    style {-style spectre} {-style 'spectre' is not ideal, loaded or kit}
    step_zero {-step 0} {-step '0' is not a number from 0.01 to 1}
    workers_zero {-workers 0} {-workers '0' is not a whole number from 1 to 99}
    evaluations_fraction {-evaluations 2.5} {-evaluations '2.5' is not a whole number from 1 to 100000}
    name_path {-name ../outside} {-name '../outside' is not a plain word}
    current_high {-current 25} {current_ma '25' is not a number from 1 to 20}
} {
    test gain_study-option-$name "search.tcl refuses $name" -body {
        set out [file join $gain_study_scratch options $name.out]
        file mkdir [file dirname $out]
        set named [expr {"-name" in $arguments ? {} : {-name test_option}}]
        lassign [run_status tclsh [file join $gain_study_dir search.tcl] -design $gain_study_start -out $out \
            {*}$named {*}$arguments] status output
        list $status [string match "*$message*" $output] [file exists $out]
    } -result {2 1 0}
}

test gain_study-design-cut "a design cut short is refused" -body {
    set channel [open $gain_study_start r]
    set text [read $channel]
    close $channel
    set path [file join $gain_study_scratch designs cut.tcl]
    set channel [open $path w]
    puts -nonewline $channel [string range $text 0 [expr {[string length $text] / 2}]]
    close $channel
    catch {gain::read_design $path $gain::family} message
    set message
} -match glob -result {gain: * does not end with a newline, so it may be cut short}

test gain_study-design-empty "an empty or missing design is refused" -body {
    set path [file join $gain_study_scratch designs empty.tcl]
    close [open $path w]
    catch {gain::read_design $path $gain::family} empty
    catch {gain::read_design [file join $gain_study_scratch designs none.tcl] $gain::family} missing
    list [string match "*is empty*" $empty] [string match "*no design at*" $missing]
} -result {1 1}

set gain_study_family [file join $gain_study_dir spiral_family.tcl]
foreach {name replacements message} {
    first_line {{# Generated by study/gain/spirals.tcl} {# Written by hand}} {does not begin with the line}
    repeated_name {{t1_d20_w3 } {t1_d20_w4 }} {t1_d20_w4 is given twice}
    unknown_key {{outer_um 28.00 } {outer_um 28.00 turns 1 }} {unknown key turns}
    negative {{d_um 20 w_um 4 } {d_um -20 w_um 4 }} {d_um '-20' of t1_d20_w4 is not a number}
} {
    test gain_study-family-$name "a spiral family with $name is refused" -body {
        set path [write_variant $gain_study_family [file join $gain_study_scratch family $name.tcl] $replacements]
        catch {gain::read_family $path} result
        string match "*$message*" $result
    } -result 1
}

# SPIRAL FAMILY
# Three entries worked again from lib/spiral.tcl, and every entry within the
# self-resonance rule and in rising L.
test gain_study-family-entries "family entries agree with the spiral model" -body {
    set gain_study_misses {}
    foreach name {t1_d80_w6 t3_d110_w8 t4_d90_w4} {
        set entry [dict get $gain::family $name]
        dict with entry {
            set metres [list $nr_r [expr {$d_um * 1e-6}] [expr {$w_um * 1e-6}] [expr {$s_um * 1e-6}]]
            set lext [spiral::lead_inductance {*}$metres [expr {$lead_um * 1e-6}]]
            foreach {key value scale} [list l_nh [spiral::inductance {*}$metres] 1e9 lext_nh $lext 1e9 \
                    r_ohm [spiral::resistance {*}$metres typ [expr {$lead_um * 1e-6}]] 1 \
                    c_ff [spiral::capacitance {*}$metres] 1e15 \
                    fsr_ghz [spiral::self_resonance {*}$metres $lext] 1e-9] {
                if {abs($value * $scale - [dict get $entry $key]) > 0.01 * abs([dict get $entry $key])} {
                    lappend gain_study_misses "$name $key"
                }
            }
        }
    }
    set gain_study_misses
} -result {}

test gain_study-family-rule "every family spiral meets the self-resonance rule, in rising L" -body {
    set floor [expr {1.3 * [lindex [dict get $gain::spec band_ghz] 1]}]
    set gain_study_misses {}
    set previous 0
    dict for {name entry} $gain::family {
        set l [expr {[dict get $entry l_nh] + [dict get $entry lext_nh]}]
        if {[dict get $entry fsr_ghz] < $floor || $l < $previous} {
            lappend gain_study_misses $name
        }
        set previous $l
    }
    set gain_study_misses
} -result {}

# SMALL-SIGNAL EQUIVALENT
# The network built by hand from the operating point, with each transistor
# probed in the netlist's own form, against ngspice at the band's edges and
# centre.
proc gain_study_smallsignal {devices} {
    global root gain_study_dir gain_study_start gain_study_scratch
    lassign [run_status tclsh [file join $gain_study_dir smallsignal.tcl] -design $gain_study_start \
        -corner tt -devices $devices -dir [file join $gain_study_scratch smallsignal_$devices]] status output
    set differences [dict create]
    foreach {- name f difference} [regexp -all -inline -line \
            {^(s\d\d)_(\S+)ghz: .* difference (\S+) dB$} $output] {
        dict set differences ${name}_$f $difference
    }
    list $status $differences
}

test gain_study-smallsignal-probe "the equivalent with probed devices follows ngspice" -body {
    lassign [gain_study_smallsignal probe] status differences
    set gain_study_misses {}
    dict for {name difference} $differences {
        set bound [expr {[string match s21* $name] ? 0.5 : 2.0}]
        if {abs($difference) > $bound} {
            lappend gain_study_misses "$name $difference"
        }
    }
    list $status [dict size $differences] $gain_study_misses
} -result {0 9 {}}

test gain_study-smallsignal-table "the equivalent with the device table's values follows ngspice at mid-band" -body {
    lassign [gain_study_smallsignal table] status differences
    list $status [expr {abs([dict get $differences s21_6.85]) <= 1.0}]
} -result {0 1}

# KIT DEVICES
# A resistor is the fewest rppd segments within 5% of its value, and a
# capacitor equal cap_cmim plates of at most 50 um whose area and edge give it.
test gain_study-segments "resistors become the fewest segments within 5%" -body {
    lmap ohms {242.5 25.17 556.1 556.0 614 614.7 5256} {gain::segment_counts $ohms}
} -result {{2 5} {1 23} {1 1} {10 11} {1 1} {11 10} {9 1}}

test gain_study-plates "capacitors become equal plates whose area and edge give the value" -body {
    set saved $gain::netlist_style
    set gain::netlist_style kit
    set lines [split [gain::capacitor cdec dec VSS 20] \n]
    set gain::netlist_style $saved
    regexp {w=([0-9.]+)u} [lindex $lines 0] -> side
    list [llength $lines] [expr {abs(6 * (1.5e-15 * $side ** 2 + 40e-18 * 4 * $side) - 20e-12) < 0.01e-12}]
} -result {6 1}

test gain_study-kit-netlist "the kit netlist holds no ideal resistor or capacitor but the servo's" -body {
    set design [gain::read_design $gain_study_start $gain::family]
    set saved $gain::netlist_style
    set gain::netlist_style kit
    set text [gain::netlist $design $gain::family [dict get $gain::paths spiral_lib]]
    set gain::netlist_style $saved
    set ideal {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^[rc]\S*} $line name] && $name ne "cservo"} {
            lappend ideal $name
        }
    }
    set segments 18
    foreach key {rfb_ohm rd2_ohm rdec_ohm} {
        lassign [gain::segment_counts [dict get $design $key]] series parallel
        incr segments [expr {$series * $parallel}]
    }
    set plates 0
    foreach key {cin_pf cfb_pf c2_pf co_pf cout_pf cdec_pf} {
        incr plates [expr {int(ceil([dict get $design $key] / 3.7580))}]
    }
    list $ideal [expr {[regexp -all -line {^x\S+ .* rppd w=1u l=2u b=0$} $text] == $segments}] \
        [expr {[regexp -all -line {^x\S+ .* cap_cmim } $text] == $plates}]
} -result {{} 1 1}

# The loaded netlist models the kit's segments by their substrate capacitance.
# Its figures at tt must follow the kit netlist's on the same design.
test gain_study-loaded-kit "the loaded netlist follows the kit netlist at tt" -body {
    set design [gain::read_design $gain_study_start $gain::family]
    set figures {}
    foreach style {loaded kit} {
        set saved $gain::netlist_style
        set gain::netlist_style $style
        set dut [gain::write_netlist $design [file join $gain_study_scratch style_$style]]
        set gain::netlist_style $saved
        lassign [rf::run gain_$style [file join $gain_study_dir rf.sp] $dut -corner tt \
            -param lfeed_a=0 -param lfeed_b=1e-09 -param istack=0.00579] status found
        lappend figures $found
    }
    lassign $figures loaded kit
    set gain_study_misses {}
    foreach {figure bound} {s21_min_db_a 0.15 s11_max_db_a 0.3 s22_max_db_a 0.3 nf_max_db_a 0.1} {
        if {![dict exists $loaded $figure] || ![dict exists $kit $figure]
                || abs([dict get $loaded $figure] - [dict get $kit $figure]) > $bound} {
            lappend gain_study_misses $figure
        }
    }
    set gain_study_misses
} -result {}

# SUMMARY
test gain_study-summary "the committed summary equals a fresh one from the committed results" -body {
    set out [file join $gain_study_scratch summary.txt]
    lassign [run_status tclsh [file join $gain_study_dir summarize.tcl] -out $out] status output
    set texts {}
    foreach path [list [file join $gain_study_dir summary.txt] $out] {
        set channel [open $path r]
        lappend texts [read $channel]
        close $channel
    }
    list $status [expr {[lindex $texts 0] eq [lindex $texts 1]}]
} -result {0 1}

test gain_study-summary-refusals "a missing result or one with an unknown key is refused" -body {
    set results [file join $gain_study_scratch results]
    file delete -force $results
    file copy [file join $gain_study_dir results] $results
    file delete [file join $results a3_wide_kit.tcl]
    lassign [run_status tclsh [file join $gain_study_dir summarize.tcl] -results $results \
        -out [file join $gain_study_scratch refused.txt]] missing output_missing
    file copy [file join $gain_study_dir results a3_wide_kit.tcl] [file join $results a3_wide_kit.tcl]
    write_variant [file join $gain_study_dir results a1_note.tcl] [file join $results a1_note.tcl] \
        [list "\nmisses \{" "\nnotes \{\}\nmisses \{"]
    lassign [run_status tclsh [file join $gain_study_dir summarize.tcl] -results $results \
        -out [file join $gain_study_scratch refused.txt]] unknown output_unknown
    list $missing [string match "*no result at*a3_wide_kit.tcl*" $output_missing] \
        $unknown [string match "*unknown key notes*" $output_unknown] [file exists [file join $gain_study_scratch refused.txt]]
} -result {2 1 2 1 0}

# BOUNDS OF A DESIGN CURRENT
# The design currents at which the worst sample draws exactly 9.7 mW, worked
# by hand from the table's ratios, worst ratios and bias currents.
proc gain_study_current_at {point} {
    set run [dict get $gain::table runs $point]
    set ratio [expr {[dict exists $run worst_ratio] ? [dict get $run worst_ratio] : [dict get $gain::table worst_ratio_elsewhere]}]
    expr {(9.7 / [dict get $run vdd] - [dict get $run bias_ma]) / ([dict get $run stack_ratio] * $ratio)}
}

proc gain_study_bounds {current {margins {}}} {
    set points {ss_wcs_m40_1v14 150 ss_bcs_m40_1v14 150}
    gain::current_bounds [dict create design [dict create current_ma $current] margins [dict merge $points $margins]]
}

test gain_study-bounds-crossing "the crossing's Pdc breaks just past 9.7 mW and passes just inside" -body {
    set limit [gain_study_current_at ss_bcs_85_1v26]
    lmap current [list [expr {$limit * 0.9999}] [expr {$limit * 1.0001}]] {
        lrange [lindex [gain_study_bounds $current] 1] 1 2
    }
} -result {{ss_bcs_85_1v26 passes} {ss_bcs_85_1v26 breaks}}

test gain_study-bounds-locked "the locked corners' Pdc breaks just past 9.7 mW and passes just inside" -body {
    set limit [gain_study_current_at ff_bcs_m40_1v26]
    lmap current [list [expr {$limit * 0.9999}] [expr {$limit * 1.0001}]] {
        lrange [lindex [gain_study_bounds $current] 0] 1 2
    }
} -result {{ff_bcs_m40_1v26 passes} {ff_bcs_m40_1v26 breaks}}

test gain_study-bounds-locked-order "the higher of ff_hot and ff_cold is picked in both orders" -body {
    set saved $gain::table
    set picks [list [lindex [gain_study_bounds 5.79] 0 1]]
    dict set gain::table runs ff_bcs_85_1v26 stack_ratio 1.05
    lappend picks [lindex [gain_study_bounds 5.79] 0 1]
    set gain::table $saved
    set picks
} -result {ff_bcs_m40_1v26 ff_bcs_85_1v26}

test gain_study-bounds-headroom "the least slow cold headroom is picked in both orders and judged at 100 mV" -body {
    list [lindex [gain_study_bounds 5.79 {ss_bcs_m40_1v14 99.9 ss_wcs_m40_1v14 120}] 2] \
        [lindex [gain_study_bounds 5.79 {ss_bcs_m40_1v14 120 ss_wcs_m40_1v14 100.1}] 2]
} -result {{99.9 ss_bcs_m40_1v14 breaks} {100.1 ss_wcs_m40_1v14 passes}}

test gain_study-bounds-missing "a result without a slow cold point's headroom is refused" -body {
    gain::current_bounds [dict create design [dict create current_ma 5.79] margins {ss_wcs_m40_1v14 150}]
} -returnCodes error -result {gain: the result has no headroom at ss_bcs_m40_1v14}
