package require tcltest 2.5
namespace import ::tcltest::*

set summary_cases [file join $test_dir cases bias_summary]
set summary_dir [file join $scratch bias_summary]
set summarizer [file join $root study bias_block summarize.tcl]
file mkdir $summary_dir

proc summary_case {name} {
    global summary_cases
    file join $summary_cases $name.txt
}

proc summarize {args} {
    global summarizer
    run_status tclsh $summarizer {*}$args
}

# Writes a copy of a case with some values changed and some runs left
# out. An edit or a drop that names no run of the case is an error, so
# that a typo cannot leave the case as it was.
proc variant {base name {edits {}} {dropped {}}} {
    global summary_dir
    set channel [open [summary_case $base] r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    set applied {}
    set kept {}
    foreach line $lines {
        if {![regexp {^run=(\S+)} $line -> run]} {
            lappend kept $line
            continue
        }
        if {$run in $dropped} {
            lappend applied $run
            continue
        }
        foreach {target key value} $edits {
            if {$target eq $run} {
                if {![regsub " $key=\\S+" $line " $key=$value" line]} {
                    error "run $run of $base has no $key"
                }
                lappend applied "$run $key"
            }
        }
        lappend kept $line
    }
    foreach {target key value} $edits {
        if {"$target $key" ni $applied} {
            error "$base has no run $target"
        }
    }
    foreach run $dropped {
        if {$run ni $applied} {
            error "$base has no run $run to drop"
        }
    }
    set path [file join $summary_dir $name.txt]
    set channel [open $path w]
    puts $channel [join $kept \n]
    close $channel
    return $path
}

proc printed {output pattern} {
    lindex [regexp -all -line -inline $pattern $output] 0
}

proc verdict {output name} {
    printed $output "^(pass|fail) $name: .*$"
}

proc mean {values} {
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

proc sample_sigma {values} {
    set center [mean $values]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $center) ** 2}]
    }
    expr {sqrt($squares / ([llength $values] - 1))}
}

# SPREAD OF THE GRID
# Lowest at 1.14 V is ss_wcs_hot_low, 5.20 mA; highest at 1.26 V is
# ff_bcs_cold_high, 6.60 mA.
set grid [summary_case grid]

test bias-summary-grid-s "s of the grid is the highest at 1.26 V over the lowest at 1.14 V" -body {
    lassign [summarize spread $grid] status output
    list $status [printed $output {^s = .*$}]
} -result [list 0 [format "s = %.3f (highest stack current at 1.26 V, ff_bcs_cold_high, 6.600 mA,\
    over lowest at 1.14 V, ss_wcs_hot_low, 5.200 mA)" [expr {6.60 / 5.20}]]]

test bias-summary-grid-parts "the parts of s step res, process, temp, vdd and multiply to s" -body {
    lassign [summarize spread $grid] status output
    list {*}[lmap axis {res process temp vdd} {
        printed $output "^part $axis = \\S+"
    }] [printed $output {^product of the parts = .*$}]
} -result [list \
    [format "part res = %.3f" [expr {5.30 / 5.20}]] \
    [format "part process = %.3f" [expr {6.20 / 5.30}]] \
    [format "part temp = %.3f" [expr {6.30 / 6.20}]] \
    [format "part vdd = %.3f" [expr {6.60 / 6.30}]] \
    [format "product of the parts = %.3f" [expr {6.60 / 5.20}]]]

test bias-summary-grid-target-missed "s of the grid misses 1.25, and the status stays 0" -body {
    lassign [summarize spread $grid] status output
    list $status [printed $output {^target .*$}]
} -result [list 0 [format "target s <= 1.25: missed by %.3f" [expr {6.60 / 5.20 - 1.25}]]]

test bias-summary-target-met "s of exactly 1.25 meets the target" -body {
    lassign [summarize spread [variant grid target_met {ff_bcs_cold_high istack_ma 6.50}]] status output
    list $status [printed $output {^target .*$}]
} -result {0 {target s <= 1.25: met}}

test bias-summary-grid-checks "every check passes on the grid" -body {
    lassign [summarize spread $grid] status output
    list $status {*}[lmap name {vds_copy vds_margin cold_hot saturation bias_current} {
        lindex [verdict $output $name] 0
    }]
} -result {0 pass pass pass pass pass}

test bias-summary-grid-table "the table is sorted by process, res, temp and vdd, and marks the locked corners" -body {
    lassign [summarize spread $grid] status output
    set rows [regexp -all -line -inline {^\| \S+ \| (?:tt|ss|ff) \|.*$} $output]
    set names [lmap row $rows {string trim [lindex [split $row |] 1]}]
    set marked {}
    foreach row $rows name $names {
        set corner [string trim [lindex [split $row |] end-1]]
        if {$corner ne ""} {
            lappend marked $name $corner
        }
    }
    list [llength $rows] [lrange $names 0 4] $marked
} -result [list 17 {tt ss_wcs_cold_low ss_wcs_cold_high ss_wcs_hot_low ss_wcs_hot_high} \
    {tt tt ss_wcs_hot_low ss_hot ff_bcs_cold_high ff_cold ff_bcs_hot_high ff_hot}]

# EXTREMES IN BOTH ORDERS
foreach {name edits highest high lowest low} {
    highest_bcs {ff_bcs_cold_high istack_ma 6.62 ff_wcs_cold_high istack_ma 6.61} ff_bcs_cold_high 6.62 ss_wcs_hot_low 5.20
    highest_wcs {ff_bcs_cold_high istack_ma 6.61 ff_wcs_cold_high istack_ma 6.62} ff_wcs_cold_high 6.62 ss_wcs_hot_low 5.20
    lowest_wcs  {ss_wcs_hot_low istack_ma 5.20 ss_bcs_hot_low istack_ma 5.21} ff_bcs_cold_high 6.60 ss_wcs_hot_low 5.20
    lowest_bcs  {ss_wcs_hot_low istack_ma 5.21 ss_bcs_hot_low istack_ma 5.20} ff_bcs_cold_high 6.60 ss_bcs_hot_low 5.20
} {
    test bias-summary-extreme-$name "s takes $highest over $lowest" -body {
        lassign [summarize spread [variant grid extreme_$name $edits]] status output
        printed $output {^s = .*$}
    } -result [format "s = %.3f (highest stack current at 1.26 V, %s, %.3f mA, over lowest at 1.14 V, %s, %.3f mA)" \
        [expr {$high / $low}] $highest $high $lowest $low]
}

# VDS COPY
foreach {name edits expected} {
    inside       {ss_bcs_cold_low vds_mb1_mv 420.0}                     {pass 20.00}
    past         {ss_bcs_cold_low vds_mb1_mv 420.1}                     {fail 20.10}
    past_under   {ss_bcs_cold_low vds_mb1_mv 379.9}                     {fail 20.10}
    inside_under {ss_bcs_cold_low vds1_mv 350.1 ss_bcs_cold_low vds_mb1_mv 330.1} {pass 20.00}
} {
    test bias-summary-vds-copy-$name "a copy error of [lindex $expected 1] mV gives [lindex $expected 0]" -body {
        lassign [summarize spread [variant grid vds_copy_$name $edits]] status output
        list $status [verdict $output vds_copy]
    } -result [list [expr {[lindex $expected 0] eq "fail"}] [format \
        "%s vds_copy: worst |VDS(MB1) - VDS1| = %s mV in run ss_bcs_cold_low, limit 20 mV" {*}$expected]]
}

foreach {name edits worst} {
    first_worse  {ss_wcs_cold_low vds_mb1_mv 418 ff_wcs_hot_high vds_mb1_mv 415} ss_wcs_cold_low
    second_worse {ss_wcs_cold_low vds_mb1_mv 415 ff_wcs_hot_high vds_mb1_mv 418} ff_wcs_hot_high
} {
    test bias-summary-vds-copy-$name "the worst copy error is in $worst" -body {
        lassign [summarize spread [variant grid vds_copy_$name $edits]] status output
        verdict $output vds_copy
    } -result "pass vds_copy: worst |VDS(MB1) - VDS1| = 18.00 mV in run $worst, limit 20 mV"
}

# VDS MARGIN
foreach {name edits expected} {
    inside {ff_wcs_hot_low vdss1_mv 300}   {pass 100.00}
    past   {ff_wcs_hot_low vdss1_mv 300.1} {fail 99.90}
} {
    test bias-summary-vds-margin-$name "a margin of [lindex $expected 1] mV gives [lindex $expected 0]" -body {
        lassign [summarize spread [variant grid vds_margin_$name $edits]] status output
        list $status [verdict $output vds_margin]
    } -result [list [expr {[lindex $expected 0] eq "fail"}] [format \
        "%s vds_margin: least VDS1 - vdss1 = %s mV in run ff_wcs_hot_low, limit 100 mV" {*}$expected]]
}

foreach {name edits least} {
    first_less  {ss_bcs_hot_high vdss1_mv 290 ff_wcs_cold_low vdss1_mv 280} ss_bcs_hot_high
    second_less {ss_bcs_hot_high vdss1_mv 280 ff_wcs_cold_low vdss1_mv 290} ff_wcs_cold_low
} {
    test bias-summary-vds-margin-$name "the least margin is in $least" -body {
        lassign [summarize spread [variant grid vds_margin_$name $edits]] status output
        verdict $output vds_margin
    } -result "pass vds_margin: least VDS1 - vdss1 = 110.00 mV in run $least, limit 100 mV"
}

# COLD OVER HOT
# The group ss/bcs/1.26 V, hot at 6.00 mA, against at most 1.92% elsewhere
foreach {name cold expected} {
    above_inside 6.30  {pass 5.00}
    above_past   6.306 {fail 5.10}
    below_inside 5.70  {pass 5.00}
    below_past   5.694 {fail 5.10}
} {
    test bias-summary-cold-hot-$name "cold at $cold mA over hot at 6.00 mA gives [lindex $expected 0]" -body {
        lassign [summarize spread [variant grid cold_hot_$name \
            [list ss_bcs_hot_high istack_ma 6.00 ss_bcs_cold_high istack_ma $cold]]] status output
        list $status [verdict $output cold_hot]
    } -result [list [expr {[lindex $expected 0] eq "fail"}] [format \
        "%s cold_hot: worst |I(-40)/I(85) - 1| = %s%% at ss/bcs/1.26 V (ss_bcs_cold_high, %.3f mA,\
        over ss_bcs_hot_high, 6.000 mA), limit 5%%" [lindex $expected 0] [lindex $expected 1] $cold]]
}

foreach {name edits group} {
    ss_worse {ss_bcs_cold_high istack_ma 5.88 ff_wcs_cold_low istack_ma 6.344} ss/bcs/1.26
    ff_worse {ss_bcs_cold_high istack_ma 5.824 ff_wcs_cold_low istack_ma 6.405} ff/wcs/1.14
} {
    test bias-summary-cold-hot-$name "the worst group is $group at 5%" -body {
        lassign [summarize spread [variant grid cold_hot_$name $edits]] status output
        list $status [regexp -inline {= \S+ at \S+} [verdict $output cold_hot]]
    } -result [list 0 [list "= 5.00% at $group"]]
}

test bias-summary-cold-hot-no-group "a file with no group at both -40 and 85 C fails cold_hot" -body {
    set cold_runs {ss_wcs_cold_low ss_wcs_cold_high ss_bcs_cold_low ss_bcs_cold_high
        ff_wcs_cold_low ff_wcs_cold_high ff_bcs_cold_low ff_bcs_cold_high}
    lassign [summarize spread [variant grid no_cold {} $cold_runs]] status output
    list $status [verdict $output cold_hot]
} -result {1 {fail cold_hot: no process, res and vdd with runs at both -40 C and 85 C}}

# BIAS CURRENT
foreach {name current expected} {inside 0.25 pass past 0.251 fail} {
    test bias-summary-bias-current-$name "a bias current of $current mA at ff_hot gives $expected" -body {
        lassign [summarize spread [variant grid bias_current_$name \
            [list ff_bcs_hot_high ibias_ma $current]]] status output
        list $status [verdict $output bias_current]
    } -result [list [expr {$expected eq "fail"}] [format \
        "%s bias_current: bias current at ff_hot = %.4f mA in run ff_bcs_hot_high, limit 0.25 mA" \
        $expected $current]]
}

test bias-summary-bias-current-no-ff-hot "a file without ff_hot fails bias_current" -body {
    lassign [summarize spread [variant grid no_ff_hot {} ff_bcs_hot_high]] status output
    list $status [verdict $output bias_current]
} -result {1 {fail bias_current: no ff_hot run (ff/bcs/85/1.26) with seed=0}}

test bias-summary-bias-current-zero "no bias current at all is read and passes" -body {
    lassign [summarize spread [variant grid bias_zero {ff_bcs_hot_high ibias_ma 0}]] status output
    list $status [lindex [verdict $output bias_current] 0]
} -result {0 pass}

# SATURATION IN THE BIAS BLOCK
foreach {name margin expected} {inside 0 pass past -0.1 fail} {
    test bias-summary-saturation-$name "a least saturation margin of $margin mV gives $expected" -body {
        lassign [summarize spread [variant grid saturation_$name \
            [list ff_wcs_cold_low sat_mv $margin]]] status output
        list $status [verdict $output saturation]
    } -result [list [expr {$expected eq "fail"}] [format \
        "%s saturation: least |VDS| - |vdss| in the bias block = %.2f mV in run ff_wcs_cold_low, limit 0 mV" \
        $expected $margin]]
}

foreach {name edits least} {
    first_less  {ss_wcs_hot_high sat_mv 12 ff_bcs_cold_low sat_mv 13} ss_wcs_hot_high
    second_less {ss_wcs_hot_high sat_mv 13 ff_bcs_cold_low sat_mv 12} ff_bcs_cold_low
} {
    test bias-summary-saturation-$name "the least saturation margin is in $least" -body {
        lassign [summarize spread [variant grid saturation_$name $edits]] status output
        verdict $output saturation
    } -result "pass saturation: least |VDS| - |vdss| in the bias block = 12.00 mV in run $least, limit 0 mV"
}

# S THAT CANNOT BE FORMED
test bias-summary-split-missing "a missing point on the way from lowest to highest fails" -body {
    lassign [summarize spread [variant grid split_missing {} ff_bcs_hot_low]] status output
    list $status [printed $output {^fail split: no run at \S+}] [printed $output {^part .*$}] \
        [printed $output {^product .*$}]
} -result {1 {fail split: no run at ff/bcs/85/1.14,} {} {}}

test bias-summary-no-low-supply "a file with no run at 1.14 V fails s" -body {
    set low_runs {ss_wcs_cold_low ss_wcs_hot_low ss_bcs_cold_low ss_bcs_hot_low
        ff_wcs_cold_low ff_wcs_hot_low ff_bcs_cold_low ff_bcs_hot_low}
    lassign [summarize spread [variant grid no_low {} $low_runs]] status output
    list $status [printed $output {^fail s: .*$}] [printed $output {^target .*$}]
} -result {1 {fail s: no run with seed=0 at 1.14 V} {}}

test bias-summary-spread-seed-zero "samples with a seed are left out of the spread" -body {
    lassign [summarize spread [summary_case mismatch]] status output
    list $status [llength [regexp -all -line -inline {^\| sample_} $output]] \
        [lindex [verdict $output bias_current] 0]
} -result {1 0 pass}

# MISMATCH
set currents {6.0 6.1 5.9 6.2 5.8}

test bias-summary-mismatch "mean and sigma over mean of five samples, seed 0 left out" -body {
    summarize mismatch [summary_case mismatch]
} -result [list 0 [join [list "samples = 5" \
    [format "mean_ma = %.4f" [mean $currents]] \
    [format "sigma_over_mean = %.5f" [expr {[sample_sigma $currents] / [mean $currents]}]] \
    "min_ma = 5.8000 (seed 5)" \
    "max_ma = 6.2000 (seed 4)"] \n]]

test bias-summary-mismatch-swapped "the least and greatest sample follow their seeds" -body {
    lassign [summarize mismatch [variant mismatch mismatch_swapped \
        {sample_4 istack_ma 5.8 sample_5 istack_ma 6.2}]] status output
    list $status [printed $output {^min_ma .*$}] [printed $output {^max_ma .*$}]
} -result {0 {min_ma = 5.8000 (seed 4)} {max_ma = 6.2000 (seed 5)}}

test bias-summary-mismatch-mixed "samples at two corners are refused" -body {
    lassign [summarize mismatch [variant mismatch mismatch_mixed {sample_3 temp -40}]] status output
    list $status [string match {*mismatch_mixed.txt:4: sample sample_3 is at ff/bcs/-40/1.26,\
        not at ff/bcs/85/1.26*} $output]
} -result {2 1}

test bias-summary-mismatch-one "one sample is refused" -body {
    lassign [summarize mismatch [variant mismatch mismatch_one {} {sample_2 sample_3 sample_4 sample_5}]] \
        status output
    list $status [string match {*mismatch_one.txt has 1 mismatch sample(s)*at least 2*} $output]
} -result {2 1}

test bias-summary-mismatch-none "a file without samples is refused" -body {
    lassign [summarize mismatch $grid] status output
    list $status [string match {*grid.txt has 0 mismatch sample(s)*} $output]
} -result {2 1}

# STACK SENSE
# sense_low and sense_high are grids of the second round's kind at two RREF
# counts, and the sample files sit at the crossing and at ff_hot.
set sense_low [summary_case sense_low]
set sense_high [summary_case sense_high]
set sense_samples [list [summary_case sense_crossing] [summary_case sense_ff_hot]]

foreach {name servo expected} {inside 20.0 pass past 20.1 fail past_under -20.1 fail} {
    test bias-summary-servo-$name "a servo error of $servo mV gives $expected" -body {
        lassign [summarize spread [variant sense_low servo_$name [list ss_wcs_cold_low servo_mv $servo]]] status output
        list $status [verdict $output servo_error]
    } -result [list 1 [format "%s servo_error: worst |V(sensed drain of M2) - V(srv_ref)| = %.3f mV\
        in run ss_wcs_cold_low, limit 20 mV" $expected [expr {abs($servo)}]]]
}

test bias-summary-shape "the shape is the highest at 1.26 V and the lowest at 1.14 V over ff_hot" -body {
    lassign [summarize spread $sense_low] status output
    list [printed $output {^shape_high = .*$}] [printed $output {^shape_low = .*$}]
} -result [list \
    "shape_high = 1.200 (highest at 1.26 V, ss_bcs_hot_high, 6.000 mA, over ff_hot, ff_hot, 5.000 mA)" \
    "shape_low = 0.800 (lowest at 1.14 V, ss_wcs_cold_low, 4.000 mA, over ff_hot)"]

test bias-summary-shape-no-ff-hot "a grid without ff_hot fails the shape" -body {
    lassign [summarize spread [variant sense_low shape_no_ff_hot {} ff_hot]] status output
    list $status [printed $output {^fail shape: .*$}]
} -result {1 {fail shape: no ff_hot run (ff/bcs/85/1.26) with seed=0}}

test bias-summary-mismatch-worst-ratio "the worst ratio is the greatest sample over the grid's nominal run" -body {
    lassign [summarize mismatch [summary_case sense_crossing] $sense_low] status output
    list $status [printed $output {^worst_ratio = .*$}]
} -result {0 {worst_ratio = 1.0500 (greatest sample over the nominal run ss_bcs_hot_high, 6.0000 mA)}}

foreach {name edits seed} {
    second {} 2
    third  {crossing_seed2 istack_ma 6.05 crossing_seed3 istack_ma 6.30} 3
} {
    test bias-summary-worst-sample-$name "the worst sample is seed $seed in either order" -body {
        lassign [summarize mismatch [variant sense_crossing worst_$name $edits] $sense_low] status output
        printed $output {^max_ma = .*$}
    } -result "max_ma = 6.3000 (seed $seed)"
}

test bias-summary-mismatch-no-nominal "samples at a point that the grid lacks are refused" -body {
    lassign [summarize mismatch [summary_case sense_crossing] [variant sense_low no_nominal {} ss_bcs_hot_high]] \
        status output
    list $status [string match {*no_nominal.txt has no run with seed=0 at ss/bcs/85/1.26*} $output]
} -result {2 1}

test bias-summary-crossing "the crossing is the highest 1.26 V run that is no locked corner" -body {
    summarize crossing $sense_high
} -result {0 {ss_bcs_hot_high ss bcs 85 1.26}}

test bias-summary-crossing-none "a grid without a 1.26 V crossing is refused" -body {
    lassign [summarize crossing [variant sense_low no_crossing {} ss_bcs_hot_high]] status output
    list $status [string match {*has no crossing at 1.26 V*} $output]
} -result {2 1}

# LIMIT
# The crossing's Pdc with its worst sample is 1.26 * (6.00 * 1.05 + 0.05) mW
# at 5 mA of design and 1.26 * (7.40 * 1.05 + 0.05) mW at 6 mA.
proc bias_limit {args} {
    global sense_samples
    summarize limit {*}$args -- {*}$sense_samples
}

test bias-summary-limit-pdc "the limit is where the crossing's worst sample reaches 9.7 mW" -body {
    lassign [bias_limit $sense_low $sense_high] status output
    list $status [printed $output {^limit_ma = .*$}] [printed $output {^other .*$}]
} -result [list 0 [format "limit_ma = %.4f (design current at tt, bound by pdc at ss/bcs/85/1.26)" \
    [expr {5 + (9.7 - 1.26 * (6 * 1.05 + 0.05)) / (1.26 * (7.4 * 1.05 + 0.05) - 1.26 * (6 * 1.05 + 0.05))}]] \
    {other 1.26 V points take the greatest worst_ratio, 1.0500}]

test bias-summary-limit-base-grid "the worst ratios are taken against the first grid given" -body {
    lassign [bias_limit $sense_high $sense_low] status output
    printed $output {^worst_ratio ss/bcs/85/1.26 = .*$}
} -result [format "worst_ratio ss/bcs/85/1.26 = %.4f (seed 2 of sense_crossing.txt)" [expr {6.30 / 7.40}]]

# Pdc at the higher grid just inside and just past 9.7 mW: 7.2766 mA and
# 7.2918 mA with the worst ratio 1.05 and 0.05 mA of bias current
foreach {name crossing expected} {
    inside 7.2766 {1 {} {fail limit: every constraint holds at the highest grid}}
    past   7.2918 {0 pdc {}}
} {
    test bias-summary-limit-pdc-$name "a crossing of $crossing mA at the higher grid: [lindex $expected 1]" -body {
        lassign [bias_limit $sense_low [variant sense_high pdc_$name [list ss_bcs_hot_high istack_ma $crossing]]] \
            status output
        list $status [lindex [regexp -inline {bound by (\S+)} [printed $output {^limit_ma = .*$}]] 1] \
            [printed $output {^fail limit: every constraint holds at the highest grid}]
    } -result $expected
}

# The cold margin at the higher grid just past and at the headroom rule,
# with the crossing's Pdc kept below 9.7 mW
foreach {name vds1 expected} {at 350 none past 349.9 headroom} {
    test bias-summary-limit-headroom-$name "a margin of [expr {$vds1 - 250}] mV at the higher grid binds: $expected" -body {
        lassign [bias_limit $sense_low [variant sense_high headroom_$name \
            [list ss_bcs_hot_high istack_ma 7.2 ss_wcs_cold_low vds1_mv $vds1]]] status output
        list $status [printed $output {^limit_ma = .*$}]
    } -result [expr {$expected eq "none" ? {1 {}} : [list 0 [format \
        "limit_ma = %.4f (design current at tt, bound by headroom at ss/wcs/-40/1.14)" [expr {5 + 50 / 50.1}]]]}]
}

# Two sampled points in both orders: the unsampled 1.26 V points take the
# greater ratio.
foreach {name edits greatest} {
    crossing_greater {} 1.0500
    ff_hot_greater {ff_hot_seed3 istack_ma 5.40} 1.0800
} {
    test bias-summary-limit-greatest-$name "unsampled points take the greater worst ratio, $greatest" -body {
        lassign [summarize limit $sense_low $sense_high -- [summary_case sense_crossing] \
            [variant sense_ff_hot greatest_$name $edits]] status output
        printed $output {^other .*$}
    } -result "other 1.26 V points take the greatest worst_ratio, $greatest"
}

foreach {name arguments pattern} {
    one_grid      {sense_low -- sense_crossing}                     {*a limit needs grids at two or more RREF counts*}
    no_separator  {sense_low sense_high sense_crossing}             {*no -- between the grids and the samples*}
    no_samples    {sense_low sense_high --}                         {*a limit needs mismatch samples at one point or more*}
    same_design   {sense_low sense_low_copy -- sense_crossing}      {*have the same design current*}
    other_points  {sense_low sense_short -- sense_crossing}         {*does not hold the points of*}
    replica_grid  {grid sense_high -- sense_crossing}               {*grid.txt is not a results file of the stack sense*}
    sampled_twice {sense_low sense_high -- sense_crossing sense_crossing} {*samples ss/bcs/85/1.26 a second time*}
    no_tt         {sense_no_tt sense_high -- sense_crossing}        {*has no run with seed=0 at tt/typ/27/1.2, the design point*}
    off_grid      {sense_low sense_high -- sense_cold}              {*sense_low.txt has no run with seed=0 at ss/bcs/-40/1.26*}
} {
    test bias-summary-limit-refuse-$name "a limit with $name is refused" -body {
        variant sense_low sense_low_copy
        variant sense_low sense_short {} ss_wcs_cold_low
        variant sense_low sense_no_tt {} tt
        variant sense_crossing sense_cold {crossing_seed1 temp -40 crossing_seed2 temp -40 crossing_seed3 temp -40
            crossing_seed4 temp -40}
        set paths {}
        foreach argument $arguments {
            if {$argument eq "--"} {
                lappend paths --
            } elseif {[file exists [file join $summary_dir $argument.txt]]} {
                lappend paths [file join $summary_dir $argument.txt]
            } else {
                lappend paths [summary_case $argument]
            }
        }
        lassign [summarize limit {*}$paths] status output
        list $status [string match $pattern $output]
    } -result {2 1}
}

# TABLE
proc read_table {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set first [lindex [split $text \n] 0]
    return [list $first [string range $text [string length $first] end]]
}

proc bias_table {out args} {
    global sense_low sense_high sense_samples
    summarize table {*}$args -- {*}$sense_samples $out
}

test bias-summary-table "the table holds the design current, ratios, margins, worst ratios, shape and limit" -body {
    set out [file join $summary_dir table.tcl]
    lassign [bias_table $out $sense_low $sense_high] status output
    lassign [read_table $out] first table
    list $status [dict keys $table] [dict get $table design_ma] [dict size [dict get $table runs]] \
        [dict get $table runs ss_bcs_hot_high] [dict get $table shape_high] [dict get $table limit_binds]
} -result [list 0 {design_ma runs spread shape_high shape_low worst_ratio_elsewhere limit_ma limit_binds} 5 4 \
    {process ss res bcs temp 85 vdd 1.26 stack_ratio 1.2000 bias_ma 0.05 margin_mv 200.0 worst_ratio 1.0500} \
    1.200 {pdc ss/bcs/85/1.26}]

test bias-summary-table-generated "the first line of the table says it is generated, and from what" -body {
    lindex [read_table [file join $summary_dir table.tcl]] 0
} -result "# Generated by study/bias_block/summarize.tcl from $sense_low and its sweep and samples; do not edit."

test bias-summary-table-refused "a refused results file writes no table" -body {
    set out [file join $summary_dir table_refused.tcl]
    lassign [bias_table $out [summary_case unknown_key] $sense_high] status output
    list $status [file exists $out] [glob -nocomplain -directory $summary_dir *.tmp]
} -result {2 0 {}}

test bias-summary-table-no-limit "a sweep that does not reach the limit writes no table" -body {
    set out [file join $summary_dir table_no_limit.tcl]
    lassign [bias_table $out $sense_low [variant sense_high table_low {ss_bcs_hot_high istack_ma 7.0}]] status output
    list $status [string match {*so the sweep does not reach the limit*} $output] [file exists $out]
} -result {1 1 0}

# REFUSALS
foreach {name pattern} {
    nowhere        {*no results file at*nowhere.txt}
    empty          {*empty.txt has no run line}
    comments_only  {*comments_only.txt has no run line}
    unknown_key    {*unknown_key.txt:2: unknown key voltage}
    repeated_key   {*repeated_key.txt:2: key temp is given twice}
    missing_key    {*missing_key.txt:2: key vg_mb1_mv is missing}
    sat_missing    {*sat_missing.txt:2: key sat_mv is missing}
    sat_garbage    {*sat_garbage.txt:2: sat_mv '--' is not a finite decimal number}
    nan            {*nan.txt:2: istack_ma 'nan' is not a finite decimal number}
    inf            {*inf.txt:2: vds1_mv 'inf' is not a finite decimal number}
    overflow       {*overflow.txt:2: vds_mb1_mv '1e999' is not a finite decimal number}
    garbage        {*garbage.txt:2: vds1_mv '1.2.3' is not a finite decimal number}
    unit_suffix    {*unit_suffix.txt:2: vdd '1.14V' is not a finite decimal number}
    not_pair       {*not_pair.txt:2: 'note' is not key=value}
    repeated_run   {*repeated_run.txt:2: run ss_hot is given twice, first on line 1}
    repeated_point {*repeated_point.txt:2: run tt_again has the point and seed of run tt on line 1*}
    truncated      {*truncated.txt:2: istack_ma '' is not a finite decimal number}
    no_end_of_line {*no_end_of_line.txt:2: the last line has no end of line*}
    process_nokit  {*process_nokit.txt:2: process 'nokit' is not one of tt, ss, ff}
    res_word       {*res_word.txt:2: res 'max' is not one of typ, wcs, bcs}
    run_name       {*run_name.txt:2: run 'ss-hot' is not a plain identifier}
    seed_negative  {*seed_negative.txt:2: seed '-1' is not an integer*}
    seed_fraction  {*seed_fraction.txt:2: seed '1.5' is not an integer*}
    istack_zero    {*istack_zero.txt:2: istack_ma 0 is out of range*}
    ibias_negative {*ibias_negative.txt:2: ibias_ma -0.001 is out of range*}
    temp_over      {*temp_over.txt:2: temp 150.1 is out of range*}
} {
    test bias-summary-refuse-$name "the results file $name is refused with its place" -body {
        lassign [summarize spread [summary_case $name]] status output
        list $status [string match $pattern $output] [regexp -line {^(pass|fail) } $output]
    } -result {2 1 0}
}

foreach {name arguments} [list \
    no_command  {} \
    other       [list summary $grid] \
    no_out      [list table $grid] \
    extra       [list spread $grid $grid] \
] {
    test bias-summary-refuse-usage-$name "the command line $name is refused with the usage" -body {
        lassign [summarize {*}$arguments] status output
        list $status [string match {*usage: tclsh study/bias_block/summarize.tcl spread*} $output]
    } -result {2 1}
}
