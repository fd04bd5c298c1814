package require tcltest 2.5
namespace import ::tcltest::*

lappend auto_path [file join $root lib]
set biastable_loading [list [catch {package require biastable} message] $message]
set biastable_path [file join $root data bias_table.tcl]
set biastable_dir [file join $scratch bias_table]
file delete -force $biastable_dir
file mkdir $biastable_dir

test biastable-package "lib/biastable.tcl loads" -body {
    set biastable_loading
} -result {0 1.0}

proc biastable_close {value expected tolerance} {
    if {abs($value - $expected) > $tolerance} {
        return "$value, expected $expected"
    }
    return ok
}

# COMMITTED TABLE
set biastable_reading [catch {biastable::read $biastable_path} biastable_table]

test biastable-committed "the committed table reads with its 19 points" -body {
    list $biastable_reading [llength [biastable::points $biastable_table]] \
        [lindex [biastable::points $biastable_table] 0] [lindex [biastable::points $biastable_table] end]
} -result {0 19 tt_typ_m40_1v20 ff_bcs_85_1v26}

# The summary's rule is Pdc at most 9.7 mW at ss, bcs, 85 C, 1.26 V, which
# binds limit_ma, so the limit must land on 9.7 mW.
test biastable-limit-pdc "Pdc of ss_bcs_85_1v26 at limit_ma is 9.7 mW" -body {
    set limit [dict get $biastable_table limit_ma]
    set hand [expr {1.26 * ($limit * 1.2646 * 1.0437 + 0.0490843)}]
    list [biastable_close $hand 9.7 0.01] \
        [biastable_close [biastable::pdc_mw $biastable_table ss_bcs_85_1v26 $limit] $hand 1e-9] \
        [dict get $biastable_table limit_binds]
} -result {ok ok {pdc ss/bcs/85/1.26}}

test biastable-pdc-own-ratio "Pdc of a sampled point takes its own worst_ratio" -body {
    set hand [expr {1.26 * (5.63129 * 1.0183 * 1.0548 + 0.03987)}]
    biastable_close [biastable::pdc_mw $biastable_table ff_bcs_m40_1v26 5.63129] $hand 1e-9
} -result ok

test biastable-pdc-elsewhere "Pdc of a point without samples takes worst_ratio_elsewhere" -body {
    set hand [expr {1.2 * (5.63129 * 0.9907 * 1.0560 + 0.0396311)}]
    list [biastable::worst_ratio $biastable_table tt_typ_m40_1v20] \
        [biastable_close [biastable::pdc_mw $biastable_table tt_typ_m40_1v20 5.63129] $hand 1e-9]
} -result {1.0560 ok}

test biastable-stack "stack_ma is design_ma times stack_ratio" -body {
    biastable_close [biastable::stack_ma $biastable_table ss_bcs_85_1v26 5] [expr {5 * 1.2646}] 1e-9
} -result ok

test biastable-run "a run is found by its point" -body {
    dict get [biastable::run $biastable_table ss bcs 85.0 1.260] bias_ma
} -result 0.0490843

test biastable-run-missing "a point that the table lacks is named" -body {
    biastable::run $biastable_table tt typ 27 1.26
} -returnCodes error -result {biastable: no run at tt typ 27 C 1.26 V in the bias table}

# WORST PDC
test biastable-worst-vdd "worst_pdc keeps to the given VDD" -body {
    list [lindex [biastable::worst_pdc $biastable_table 5.63129 1.14] 0] \
        [lindex [biastable::worst_pdc $biastable_table 5.63129 1.2] 0]
} -result {ss_bcs_85_1v14 tt_typ_85_1v20}

proc biastable_worst {name replacements} {
    global biastable_path biastable_dir
    set table [biastable::read [write_variant $biastable_path [file join $biastable_dir $name.tcl] $replacements]]
    lassign [biastable::worst_pdc $table 5.63129 1.26] worst pdc
    list $worst [biastable_close $pdc [biastable::pdc_mw $table $worst 5.63129] 1e-12]
}

test biastable-worst-first "worst_pdc picks the earlier point when it is the higher" -body {
    biastable_worst worst_first {"stack_ratio 1.2646" "stack_ratio 1.5"}
} -result {ss_bcs_85_1v26 ok}

test biastable-worst-last "worst_pdc picks the later point when it is the higher" -body {
    biastable_worst worst_last {"stack_ratio 1.0100" "stack_ratio 1.5"}
} -result {ff_bcs_85_1v26 ok}

# REFUSALS
# The refusal of a one-change copy of the committed table, with the folder
# of the file left out
proc biastable_refusal {name replacements} {
    global biastable_path biastable_dir
    set path [write_variant $biastable_path [file join $biastable_dir $name.tcl] $replacements]
    biastable_message $path
}

proc biastable_message {path} {
    if {![catch {biastable::read $path} message options]} {
        return "[file tail $path] was read without refusal"
    }
    if {[dict get $options -errorcode] ne {BIASTABLE REFUSED}} {
        return "wrong error code [dict get $options -errorcode]: $message"
    }
    string map [list $path [file tail $path]] $message
}

# A value at a bound that the table allows, read back from the copy
proc biastable_inside {name replacements run key} {
    global biastable_path biastable_dir
    set path [write_variant $biastable_path [file join $biastable_dir $name.tcl] $replacements]
    dict get [biastable::read $path] runs $run $key
}

test biastable-unknown-key "an unknown top key is refused by name" -body {
    biastable_refusal unknown_key {"limit_ma 5.7956\n" "limit_ma 5.7956\nsupply_v 1.2\n"}
} -result {biastable: unknown_key.tcl: unknown key supply_v}

test biastable-key-twice "a top key given twice is refused by name" -body {
    biastable_refusal key_twice {"spread 1.648\n" "spread 1.648\nspread 1.648\n"}
} -result {biastable: key_twice.tcl: the table gives spread twice}

test biastable-missing-key "a missing top key is refused by name" -body {
    biastable_refusal missing_key {"shape_low 0.760\n" ""}
} -result {biastable: missing_key.tcl: missing key shape_low}

test biastable-run-unknown-key "an unknown run key is refused by name" -body {
    biastable_refusal run_unknown_key {"margin_mv 275.1\}" "margin_mv 275.1 gain_db 3\}"}
} -result {biastable: run_unknown_key.tcl: run tt_typ_m40_1v20: unknown key gain_db}

test biastable-run-key-twice "a run key given twice is refused by name" -body {
    biastable_refusal run_key_twice {"margin_mv 275.1\}" "margin_mv 275.1 bias_ma 0.04\}"}
} -result {biastable: run_key_twice.tcl: run tt_typ_m40_1v20 gives bias_ma twice}

test biastable-run-missing-key "a missing run key is refused by name" -body {
    biastable_refusal run_missing_key {" margin_mv 275.1\}" "\}"}
} -result {biastable: run_missing_key.tcl: run tt_typ_m40_1v20: missing key margin_mv}

test biastable-comma "a decimal comma is refused" -body {
    biastable_refusal comma {"stack_ratio 1.0000" "stack_ratio 1,00"}
} -result {biastable: comma.tcl: run tt_typ_27_1v20: stack_ratio '1,00' is not a plain number}

test biastable-unit "a unit suffix is refused" -body {
    biastable_refusal unit {"stack_ratio 0.9907" "stack_ratio 0.9907mA"}
} -result {biastable: unit.tcl: run tt_typ_m40_1v20: stack_ratio '0.9907mA' is not a plain number}

test biastable-nan "NaN is refused" -body {
    biastable_refusal nan {"worst_ratio 1.0495" "worst_ratio NaN"}
} -result {biastable: nan.tcl: run tt_typ_27_1v20: worst_ratio 'NaN' is not a plain number}

test biastable-inf "Inf is refused" -body {
    biastable_refusal inf {"design_ma 5.63129" "design_ma Inf"}
} -result {biastable: inf.tcl: design_ma 'Inf' is not a plain number}

# RANGES
test biastable-stack-low "a stack_ratio of 0 is refused" -body {
    biastable_refusal stack_low {"stack_ratio 0.9907" "stack_ratio 0"}
} -result {biastable: stack_low.tcl: run tt_typ_m40_1v20: stack_ratio 0 is out of range (above 0 and at most 3)}

test biastable-stack-high "a stack_ratio above 3 is refused" -body {
    biastable_refusal stack_high {"stack_ratio 0.9907" "stack_ratio 3.0001"}
} -result {biastable: stack_high.tcl: run tt_typ_m40_1v20: stack_ratio 3.0001 is out of range (above 0 and at most 3)}

test biastable-stack-inside "a stack_ratio just above 0 and one of 3 are read" -body {
    list [biastable_inside stack_inside_low {"stack_ratio 0.9907" "stack_ratio 0.0001"} tt_typ_m40_1v20 stack_ratio] \
        [biastable_inside stack_inside_high {"stack_ratio 0.9907" "stack_ratio 3"} tt_typ_m40_1v20 stack_ratio]
} -result {0.0001 3}

test biastable-worst-low "a worst_ratio below 1 is refused" -body {
    biastable_refusal worst_low {"worst_ratio 1.0495" "worst_ratio 0.9999"}
} -result {biastable: worst_low.tcl: run tt_typ_27_1v20: worst_ratio 0.9999 is out of range (at least 1 and at most 2)}

test biastable-worst-high "a worst_ratio above 2 is refused" -body {
    biastable_refusal worst_high {"worst_ratio 1.0495" "worst_ratio 2.0001"}
} -result {biastable: worst_high.tcl: run tt_typ_27_1v20: worst_ratio 2.0001 is out of range (at least 1 and at most 2)}

test biastable-worst-inside "a worst_ratio of 1 and one of 2 are read" -body {
    list [biastable_inside worst_inside_low {"worst_ratio 1.0495" "worst_ratio 1"} tt_typ_27_1v20 worst_ratio] \
        [biastable_inside worst_inside_high {"worst_ratio 1.0495" "worst_ratio 2"} tt_typ_27_1v20 worst_ratio]
} -result {1 2}

test biastable-vdd-low "a vdd of 0 is refused" -body {
    biastable_refusal vdd_low {"vdd 1.2 stack_ratio 1.0000" "vdd 0 stack_ratio 1.0000"}
} -result {biastable: vdd_low.tcl: run tt_typ_27_1v20: vdd 0 is out of range (above 0 and at most 2)}

test biastable-vdd-high "a vdd above 2 is refused" -body {
    biastable_refusal vdd_high {"vdd 1.2 stack_ratio 1.0000" "vdd 2.0001 stack_ratio 1.0000"}
} -result {biastable: vdd_high.tcl: run tt_typ_27_1v20: vdd 2.0001 is out of range (above 0 and at most 2)}

# No study point lies at these supplies, so a vdd inside the range passes
# the range check and is then refused for its run name.
test biastable-vdd-inside "a vdd just above 0 and one of 2 pass the range check" -body {
    list [biastable_refusal vdd_inside_low {"vdd 1.2 stack_ratio 1.0000" "vdd 0.0001 stack_ratio 1.0000"}] \
        [biastable_refusal vdd_inside_high {"vdd 1.2 stack_ratio 1.0000" "vdd 2 stack_ratio 1.0000"}]
} -result {{biastable: vdd_inside_low.tcl: the name of run tt_typ_27_1v20 disagrees with its point tt typ 27 C 0.0001 V}\
{biastable: vdd_inside_high.tcl: the name of run tt_typ_27_1v20 disagrees with its point tt typ 27 C 2 V}}

# POINTS
test biastable-process "an unknown process is refused by name" -body {
    biastable_refusal process {"process ff res wcs temp 85 vdd 1.14" "process fs res wcs temp 85 vdd 1.14"}
} -result {biastable: process.tcl: run ff_wcs_85_1v14: process 'fs' is not one of tt, ss, ff}

test biastable-named-other "a run named for another point is refused" -body {
    biastable_refusal named_other {"process ss res bcs temp 85 vdd 1.14" "process ss res bcs temp 86 vdd 1.14"}
} -result {biastable: named_other.tcl: the name of run ss_bcs_85_1v14 disagrees with its point ss bcs 86 C 1.14 V}

test biastable-outside-study "a point outside the study is refused by name" -body {
    biastable_refusal outside_study {"tt_typ_85_1v20 \{process tt res typ temp 85 vdd 1.2 "
        "tt_typ_85_1v26 \{process tt res typ temp 85 vdd 1.26 "}
} -result {biastable: outside_study.tcl: run tt_typ_85_1v26 is not a point of the study}

set biastable_line "    ss_bcs_85_1v14 {process ss res bcs temp 85 vdd 1.14 stack_ratio 1.2539 bias_ma 0.0487715 margin_mv 164.0}\n"

test biastable-point-removed "a table with 18 points is refused by the missing one" -body {
    biastable_refusal point_removed [list $biastable_line ""]
} -result {biastable: point_removed.tcl: the table lacks run ss_bcs_85_1v14}

# A run name stands for exactly one point, so a repeated point is a
# repeated run.
test biastable-point-repeated "a point given twice is refused by name" -body {
    biastable_refusal point_repeated [list $biastable_line $biastable_line$biastable_line]
} -result {biastable: point_repeated.tcl: run ss_bcs_85_1v14 is given twice}

test biastable-no-samples "a table without any worst_ratio is refused" -body {
    biastable_refusal no_samples {" worst_ratio 1.0495" "" " worst_ratio 1.0437" ""
        " worst_ratio 1.0548" "" " worst_ratio 1.0560\}" "\}"}
} -result {biastable: no_samples.tcl: no run has a worst_ratio}

test biastable-binds "limit_binds naming no run is refused" -body {
    biastable_refusal binds {"pdc ss/bcs/85/1.26" "pdc ss/bcs/86/1.26"}
} -result {biastable: binds.tcl: limit_binds names ss/bcs/86/1.26, which is no run of the table}

# DAMAGED FILES
test biastable-first-line "a first line that does not name the generator is refused" -body {
    biastable_refusal first_line {"study/bias_block/summarize.tcl" "study/bias_block/other.tcl"}
} -result {biastable: first_line.tcl: the first line does not say that study/bias_block/summarize.tcl wrote it}

test biastable-truncated "the table cut in half is refused" -body {
    set channel [open $biastable_path r]
    set text [read $channel]
    close $channel
    set path [file join $biastable_dir truncated.tcl]
    set channel [open $path w]
    puts -nonewline $channel [string range $text 0 [expr {[string length $text] / 2}]]
    close $channel
    biastable_message $path
} -match glob -result {biastable: truncated.tcl: the table is garbled*}

test biastable-empty "an empty file is refused" -body {
    set path [file join $biastable_dir empty.tcl]
    close [open $path w]
    biastable_message $path
} -result {biastable: the bias table empty.tcl is empty}

test biastable-missing-file "a missing file is refused" -body {
    biastable_message [file join $biastable_dir absent.tcl]
} -result {biastable: no bias table at absent.tcl}
