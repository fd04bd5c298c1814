set number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
set name_pattern {^[A-Za-z_][A-Za-z0-9_]*$}
# The first round's replica and the second round's stack sense leave
# different figures, and a results file holds one kind only.
set kinds {
    replica {run process res temp vdd istack_ma ibias_ma vds1_mv vds_mb1_mv vdss1_mv vg_mb1_mv sat_mv seed}
    sense   {run process res temp vdd istack_ma ibias_ma vds1_mv vdss1_mv servo_mv vg1_mv sat_mv seed}
}
set processes {tt ss ff}
set resistors {typ wcs bcs}
set locked {
    tt      {tt typ 27 1.2}
    ss_hot  {ss wcs 85 1.14}
    ff_cold {ff bcs -40 1.26}
    ff_hot  {ff bcs 85 1.26}
}
set usage "usage: tclsh study/bias_block/summarize.tcl spread RESULTS\
| mismatch SAMPLES \[GRID\] | crossing GRID | limit GRID GRID... -- SAMPLES...\
| table GRID GRID... -- SAMPLES... OUT"

# A difference of two decimal inputs that is at a limit on paper can land
# an ulp past it in binary, so inclusive limits allow this much.
set slack 1e-9

proc refuse {message} {
    puts stderr "summarize: $message"
    exit 2
}

proc decimal {text} {
    global number_pattern
    if {![regexp $number_pattern $text] || [scan $text %g value] != 1} {
        return ""
    }
    if {$value != $value || abs($value) > 1.7976931348623157e308} {
        return ""
    }
    return $value
}

# Integers bare, others in the shortest form that reads back the same
proc plain {value} {
    if {$value == 0} {
        return 0
    }
    if {$value == floor($value) && abs($value) < 1e15} {
        return [format %.0f $value]
    }
    return [expr {double($value)}]
}

proc fields {run args} {
    lmap key $args {dict get $run $key}
}

proc point {run} {
    join [list [dict get $run process] [dict get $run res] \
        [plain [dict get $run temp]] [plain [dict get $run vdd]]] /
}

proc corner_name {run} {
    global locked
    foreach {name axes} $locked {
        lassign $axes process res temp vdd
        if {[dict get $run process] eq $process && [dict get $run res] eq $res
                && [dict get $run temp] == $temp && [dict get $run vdd] == $vdd} {
            return $name
        }
    }
    return ""
}

# READING
proc read_value {key text where} {
    global name_pattern processes resistors
    switch -- $key {
        run {
            if {![regexp $name_pattern $text]} {
                refuse "$where: run '$text' is not a plain identifier"
            }
            return $text
        }
        process - res {
            set allowed [expr {$key eq "process" ? $processes : $resistors}]
            if {$text ni $allowed} {
                refuse "$where: $key '$text' is not one of [join $allowed {, }]"
            }
            return $text
        }
        seed {
            if {![regexp {^(0|[1-9][0-9]{0,9})$} $text] || $text > 2147483647} {
                refuse "$where: seed '$text' is not an integer from 0 to 2147483647"
            }
            return $text
        }
    }
    set value [decimal $text]
    if {$value eq ""} {
        refuse "$where: $key '$text' is not a finite decimal number"
    }
    set ranges {
        temp      {$value >= -55 && $value <= 150} {-55 C to 150 C}
        vdd       {$value > 0 && $value <= 2}      {above 0 V, up to 2 V}
        istack_ma {$value > 0}                     {above 0 mA}
        ibias_ma  {$value >= 0}                    {0 mA or more}
    }
    foreach {name test range} $ranges {
        if {$name eq $key && ![expr $test]} {
            refuse "$where: $key $text is out of range ($range)"
        }
    }
    return $value
}

proc read_results {path} {
    global kinds
    if {![file isfile $path] || ![file readable $path]} {
        refuse "no results file at $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set runs {}
    set run_lines [dict create]
    set point_runs [dict create]
    set number 0
    foreach line $lines {
        incr number
        if {[regexp {^\s*(#.*)?$} $line]} {
            continue
        }
        set where "$path:$number"
        set run [dict create line $number]
        set pairs [regexp -all -inline {\S+} $line]
        if {![info exists kind]} {
            set kind [expr {[lsearch -glob $pairs vds_mb1_mv=*] >= 0 ? "replica" : "sense"}]
            set keys [dict get $kinds $kind]
        }
        dict set run kind $kind
        foreach pair $pairs {
            if {![regexp {^([^=]+)=(.*)$} $pair -> key text]} {
                refuse "$where: '$pair' is not key=value"
            }
            if {$key ni $keys} {
                refuse "$where: unknown key $key"
            }
            if {[dict exists $run $key]} {
                refuse "$where: key $key is given twice"
            }
            dict set run $key [read_value $key $text $where]
        }
        foreach key $keys {
            if {![dict exists $run $key]} {
                refuse "$where: key $key is missing"
            }
        }

        # The run script ends every line, so a last line without one was cut.
        if {$number == [llength $lines]} {
            refuse "$where: the last line has no end of line, so the file was cut"
        }

        set name [dict get $run run]
        if {[dict exists $run_lines $name]} {
            refuse "$where: run $name is given twice, first on line [dict get $run_lines $name]"
        }
        dict set run_lines $name $number
        set key "[point $run] seed [dict get $run seed]"
        if {[dict exists $point_runs $key]} {
            set other [dict get $point_runs $key]
            refuse "$where: run $name has the point and seed of run $other on line\
                [dict get $run_lines $other] ([point $run], seed [dict get $run seed])"
        }
        dict set point_runs $key $name
        lappend runs $run
    }
    if {[llength $runs] == 0} {
        refuse "$path has no run line"
    }
    return $runs
}

proc compare_runs {a b} {
    global processes resistors
    foreach {key order} [list process $processes res $resistors] {
        set difference [expr {[lsearch $order [dict get $a $key]] - [lsearch $order [dict get $b $key]]}]
        if {$difference} {
            return $difference
        }
    }
    foreach key {temp vdd} {
        if {[dict get $a $key] != [dict get $b $key]} {
            return [expr {[dict get $a $key] < [dict get $b $key] ? -1 : 1}]
        }
    }
    return 0
}

proc corner_runs {path runs} {
    set found {}
    foreach run $runs {
        if {[dict get $run seed] == 0} {
            lappend found $run
        }
    }
    if {[llength $found] == 0} {
        refuse "$path has no run with seed=0"
    }
    lsort -command compare_runs $found
}

# SPREAD
# Returns the highest run at 1.26 V and the lowest at 1.14 V, or a reason.
proc spread_ends {runs} {
    set highest ""
    set lowest ""
    foreach run $runs {
        set current [dict get $run istack_ma]
        if {[dict get $run vdd] == 1.26
                && ($highest eq "" || $current > [dict get $highest istack_ma])} {
            set highest $run
        }
        if {[dict get $run vdd] == 1.14
                && ($lowest eq "" || $current < [dict get $lowest istack_ma])} {
            set lowest $run
        }
    }
    foreach {run vdd} [list $highest 1.26 $lowest 1.14] {
        if {$run eq ""} {
            return [list error "no run with seed=0 at $vdd V"]
        }
    }
    list ok $highest $lowest
}

# The table's shape against ff_hot, the worst gain case at the locked
# corners: the highest run at 1.26 V and the lowest at 1.14 V.
proc shape {runs} {
    set hot ""
    foreach run $runs {
        if {[corner_name $run] eq "ff_hot"} {
            set hot $run
        }
    }
    if {$hot eq ""} {
        return [list error "no ff_hot run (ff/bcs/85/1.26) with seed=0"]
    }
    set ends [spread_ends $runs]
    if {[lindex $ends 0] eq "error"} {
        return $ends
    }
    list ok $hot [lindex $ends 1] [lindex $ends 2]
}

proc ma {value} {
    format %.3f $value
}

proc mv {value} {
    format %.1f $value
}

proc print_table {runs} {
    if {[dict get [lindex $runs 0] kind] eq "sense"} {
        print_sense_table $runs
        return
    }
    puts "| run | process | res | temp (C) | vdd (V) | stack (mA) | bias (mA) | VDS1 (mV)\
        | VDS(MB1) (mV) | VDS(MB1) - VDS1 (mV) | VDS1 - vdss1 (mV) | gate MB1 (mV)\
        | least VDS - vdss in the bias block (mV) | corner |"
    puts "|---|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|"
    foreach run $runs {
        lassign [fields $run run process res temp vdd istack_ma ibias_ma vds1_mv vds_mb1_mv \
            vdss1_mv vg_mb1_mv sat_mv] name process res temp vdd stack bias vds1 vds_mb1 vdss1 gate sat
        set cells [list $name $process $res [plain $temp] [plain $vdd] [ma $stack] [ma $bias] \
            [mv $vds1] [mv $vds_mb1] [mv [expr {$vds_mb1 - $vds1}]] [mv [expr {$vds1 - $vdss1}]] \
            [mv $gate] [mv $sat] [corner_name $run]]
        puts "| [join $cells { | }] |"
    }
}

proc print_sense_table {runs} {
    puts "| run | process | res | temp (C) | vdd (V) | stack (mA) | bias (mA) | VDS1 (mV)\
        | VDS1 - vdss1 (mV) | servo error (mV) | VG1 (mV) | least VDS - vdss in the bias block (mV) | corner |"
    puts "|---|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|"
    foreach run $runs {
        lassign [fields $run run process res temp vdd istack_ma ibias_ma vds1_mv vdss1_mv servo_mv \
            vg1_mv sat_mv] name process res temp vdd stack bias vds1 vdss1 servo gate sat
        set cells [list $name $process $res [plain $temp] [plain $vdd] [ma $stack] [ma $bias] \
            [mv $vds1] [mv [expr {$vds1 - $vdss1}]] [format %.2f $servo] [mv $gate] [mv $sat] \
            [corner_name $run]]
        puts "| [join $cells { | }] |"
    }
}

# Walks from the lowest run to the highest, one axis at a time, and
# prints the ratio of each step. Returns 0 when a point is missing.
proc print_split {runs lowest highest} {
    set by_point [dict create]
    foreach run $runs {
        dict set by_point [point $run] $run
    }
    set from $lowest
    set product 1.0
    set lines {}
    foreach axis {res process temp vdd} {
        set step $from
        dict set step $axis [dict get $highest $axis]
        if {![dict exists $by_point [point $step]]} {
            puts "fail split: no run at [point $step], the step in $axis from\
                [dict get $from run] on the way from [dict get $lowest run] to [dict get $highest run]"
            return 0
        }
        set to [dict get $by_point [point $step]]
        set part [expr {[dict get $to istack_ma] / [dict get $from istack_ma]}]
        set product [expr {$product * $part}]
        lappend lines [format "part %s = %.3f (%s, %s mA, to %s, %s mA)" $axis $part \
            [dict get $from run] [ma [dict get $from istack_ma]] \
            [dict get $to run] [ma [dict get $to istack_ma]]]
        set from $to
    }
    puts [join $lines \n]
    puts [format "product of the parts = %.3f" $product]
    return 1
}

proc check {name passed text} {
    puts "[expr {$passed ? "pass" : "fail"}] $name: $text"
    return $passed
}

proc spread {path} {
    global slack
    set runs [corner_runs $path [read_results $path]]
    set passed 1

    print_table $runs
    puts ""

    # S AND ITS PARTS
    set ends [spread_ends $runs]
    if {[lindex $ends 0] eq "error"} {
        puts "fail s: [lindex $ends 1]"
        set passed 0
    } else {
        lassign $ends - highest lowest
        set s [expr {[dict get $highest istack_ma] / [dict get $lowest istack_ma]}]
        puts [format "s = %.3f (highest stack current at 1.26 V, %s, %s mA, over lowest at 1.14 V, %s, %s mA)" \
            $s [dict get $highest run] [ma [dict get $highest istack_ma]] \
            [dict get $lowest run] [ma [dict get $lowest istack_ma]]]
        if {![print_split $runs $lowest $highest]} {
            set passed 0
        }
        if {$s <= 1.25 + $slack} {
            puts "target s <= 1.25: met"
        } else {
            puts [format "target s <= 1.25: missed by %.3f" [expr {$s - 1.25}]]
        }
        set shape [shape $runs]
        if {[lindex $shape 0] eq "error"} {
            puts "fail shape: [lindex $shape 1]"
            set passed 0
        } else {
            lassign $shape - hot high low
            puts [format "shape_high = %.3f (highest at 1.26 V, %s, %s mA, over ff_hot, %s, %s mA)" \
                [expr {[dict get $high istack_ma] / [dict get $hot istack_ma]}] [dict get $high run] \
                [ma [dict get $high istack_ma]] [dict get $hot run] [ma [dict get $hot istack_ma]]]
            puts [format "shape_low = %.3f (lowest at 1.14 V, %s, %s mA, over ff_hot)" \
                [expr {[dict get $low istack_ma] / [dict get $hot istack_ma]}] [dict get $low run] \
                [ma [dict get $low istack_ma]]]
        }
    }
    puts ""

    # CHECKS
    set worst ""
    set least ""
    set sense [expr {[dict get [lindex $runs 0] kind] eq "sense"}]
    foreach run $runs {
        if {$sense} {
            set copy [expr {abs([dict get $run servo_mv])}]
        } else {
            set copy [expr {abs([dict get $run vds_mb1_mv] - [dict get $run vds1_mv])}]
        }
        if {$worst eq "" || $copy > [lindex $worst 0]} {
            set worst [list $copy [dict get $run run]]
        }
        set margin [expr {[dict get $run vds1_mv] - [dict get $run vdss1_mv]}]
        if {$least eq "" || $margin < [lindex $least 0]} {
            set least [list $margin [dict get $run run]]
        }
    }
    lassign $worst copy name
    if {$sense} {
        set passed [expr {[check servo_error [expr {$copy <= 20 + $slack}] [format \
            "worst |V(sensed drain of M2) - V(srv_ref)| = %.3f mV in run %s, limit 20 mV" $copy $name]] && $passed}]
    } else {
        set passed [expr {[check vds_copy [expr {$copy <= 20 + $slack}] [format \
            "worst |VDS(MB1) - VDS1| = %.2f mV in run %s, limit 20 mV" $copy $name]] && $passed}]
    }
    lassign $least margin name
    set passed [expr {[check vds_margin [expr {$margin >= 100 - $slack}] [format \
        "least VDS1 - vdss1 = %.2f mV in run %s, limit 100 mV" $margin $name]] && $passed}]

    set groups [dict create]
    foreach run $runs {
        set temp [dict get $run temp]
        if {$temp == -40 || $temp == 85} {
            set group [join [list [dict get $run process] [dict get $run res] [plain [dict get $run vdd]]] /]
            dict set groups $group [expr {$temp == -40 ? "cold" : "hot"}] $run
        }
    }
    set worst ""
    dict for {group ends} $groups {
        if {![dict exists $ends cold] || ![dict exists $ends hot]} {
            continue
        }
        set cold [dict get $ends cold]
        set hot [dict get $ends hot]
        set drift [expr {abs([dict get $cold istack_ma] / [dict get $hot istack_ma] - 1)}]
        if {$worst eq "" || $drift > [lindex $worst 0]} {
            set worst [list $drift $group $cold $hot]
        }
    }
    if {$worst eq ""} {
        set passed [check cold_hot 0 "no process, res and vdd with runs at both -40 C and 85 C"]
    } else {
        lassign $worst drift group cold hot
        set passed [expr {[check cold_hot [expr {$drift <= 0.05 + $slack}] [format \
            "worst |I(-40)/I(85) - 1| = %.2f%% at %s V (%s, %s mA, over %s, %s mA), limit 5%%" \
            [expr {$drift * 100}] $group [dict get $cold run] [ma [dict get $cold istack_ma]] \
            [dict get $hot run] [ma [dict get $hot istack_ma]]]] && $passed}]
    }

    # Every gain and mirror device of the bias block stays saturated.
    set least ""
    foreach run $runs {
        set margin [dict get $run sat_mv]
        if {$least eq "" || $margin < [lindex $least 0]} {
            set least [list $margin [dict get $run run]]
        }
    }
    lassign $least margin name
    set passed [expr {[check saturation [expr {$margin >= -$slack}] [format \
        "least |VDS| - |vdss| in the bias block = %.2f mV in run %s, limit 0 mV" $margin $name]] && $passed}]

    set hot ""
    foreach run $runs {
        if {[corner_name $run] eq "ff_hot"} {
            set hot $run
        }
    }
    if {$hot eq ""} {
        set passed [check bias_current 0 "no ff_hot run (ff/bcs/85/1.26) with seed=0"]
    } else {
        set current [dict get $hot ibias_ma]
        set passed [expr {[check bias_current [expr {$current <= 0.25 + $slack}] [format \
            "bias current at ff_hot = %.4f mA in run %s, limit 0.25 mA" $current [dict get $hot run]]] \
            && $passed}]
    }
    exit [expr {!$passed}]
}

# MISMATCH
# Returns the samples of one file, sorted by seed, all at one point.
proc read_samples {path} {
    set samples {}
    foreach run [read_results $path] {
        if {[dict get $run seed] == 0} {
            continue
        }
        if {[llength $samples] && [point $run] ne [point [lindex $samples 0]]} {
            set first [lindex $samples 0]
            refuse "$path:[dict get $run line]: sample [dict get $run run] is at [point $run],\
                not at [point $first] as sample [dict get $first run] of line [dict get $first line]"
        }
        lappend samples $run
    }
    set count [llength $samples]
    if {$count < 2} {
        refuse "$path has $count mismatch sample(s) (seed >= 1), and a spread needs at least 2"
    }
    lsort -command {apply {{a b} {expr {[dict get $a seed] - [dict get $b seed]}}}} $samples
}

# Mean, sigma over mean, and the least and greatest sample
proc sample_figures {samples} {
    set count [llength $samples]
    set sum 0.0
    set lowest [lindex $samples 0]
    set highest $lowest
    foreach run $samples {
        set current [dict get $run istack_ma]
        set sum [expr {$sum + $current}]
        if {$current < [dict get $lowest istack_ma]} {
            set lowest $run
        }
        if {$current > [dict get $highest istack_ma]} {
            set highest $run
        }
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach run $samples {
        set squares [expr {$squares + ([dict get $run istack_ma] - $mean) ** 2}]
    }
    list $mean [expr {sqrt($squares / ($count - 1)) / $mean}] $lowest $highest
}

# The nominal run of a grid at the samples' point
proc nominal_run {grid_path runs samples} {
    set first [lindex $samples 0]
    foreach run $runs {
        if {[point $run] eq [point $first]} {
            return $run
        }
    }
    refuse "$grid_path has no run with seed=0 at [point $first], the point of the samples"
}

proc mismatch {path {grid_path ""}} {
    set samples [read_samples $path]
    lassign [sample_figures $samples] mean ratio lowest highest
    puts "samples = [llength $samples]"
    puts [format "mean_ma = %.4f" $mean]
    puts [format "sigma_over_mean = %.5f" $ratio]
    foreach {name run} [list min_ma $lowest max_ma $highest] {
        puts [format "%s = %.4f (seed %s)" $name [dict get $run istack_ma] [dict get $run seed]]
    }
    if {$grid_path ne ""} {
        set nominal [nominal_run $grid_path [corner_runs $grid_path [read_results $grid_path]] $samples]
        puts [format "worst_ratio = %.4f (greatest sample over the nominal run %s, %.4f mA)" \
            [expr {[dict get $highest istack_ma] / [dict get $nominal istack_ma]}] \
            [dict get $nominal run] [dict get $nominal istack_ma]]
    }
    exit 0
}

# CROSSING
# The 1.26 V run with the highest stack current that is no locked corner,
# as the run script's sample list wants it
proc crossing {path} {
    set highest ""
    foreach run [corner_runs $path [read_results $path]] {
        if {[dict get $run vdd] == 1.26 && [corner_name $run] eq ""
                && ($highest eq "" || [dict get $run istack_ma] > [dict get $highest istack_ma])} {
            set highest $run
        }
    }
    if {$highest eq ""} {
        refuse "$path has no crossing at 1.26 V with seed=0"
    }
    puts [join [concat [fields $highest run process res] [plain [dict get $highest temp]] \
        [plain [dict get $highest vdd]]]]
    exit 0
}

# LIMIT
# Grids of one bias block at several RREF counts, and mismatch samples at
# some of their points. Each constraint is linear in the design current
# (the stack current at tt) between the grids. A 1.26 V point without its
# own samples takes the greatest worst-sample ratio of those sampled.
set pdc_limit_mw 9.7
set margin_limit_mv 100

proc read_grids {paths} {
    set grids {}
    foreach path $paths {
        set runs [corner_runs $path [read_results $path]]
        if {[dict get [lindex $runs 0] kind] ne "sense"} {
            refuse "$path is not a results file of the stack sense"
        }
        set design ""
        set by_point [dict create]
        foreach run $runs {
            dict set by_point [point $run] $run
            if {[corner_name $run] eq "tt"} {
                set design [dict get $run istack_ma]
            }
        }
        if {$design eq ""} {
            refuse "$path has no run with seed=0 at tt/typ/27/1.2, the design point"
        }
        lappend grids [list $path $design $by_point]
    }
    if {[llength $grids] < 2} {
        refuse "a limit needs grids at two or more RREF counts"
    }
    set points [lsort [dict keys [lindex $grids 0 2]]]
    foreach grid $grids {
        if {[lsort [dict keys [lindex $grid 2]]] ne $points} {
            refuse "[lindex $grid 0] does not hold the points of [lindex $grids 0 0]"
        }
    }
    set grids [lsort -real -index 1 $grids]
    for {set i 1} {$i < [llength $grids]} {incr i} {
        if {[lindex $grids $i 1] <= [lindex $grids [expr {$i - 1}] 1]} {
            refuse "[lindex $grids $i 0] and [lindex $grids [expr {$i - 1}] 0] have the same design current"
        }
    }
    return $grids
}

# worst-sample ratio by point, taken against the first grid given
proc worst_ratios {base_path base sample_paths} {
    set ratios [dict create]
    foreach path $sample_paths {
        set samples [read_samples $path]
        set where [point [lindex $samples 0]]
        if {![dict exists $base $where]} {
            refuse "$base_path has no run with seed=0 at $where, the point of $path"
        }
        if {[dict exists $ratios $where]} {
            refuse "$path samples $where a second time"
        }
        lassign [sample_figures $samples] - - - highest
        dict set ratios $where [list [expr {[dict get $highest istack_ma] \
            / [dict get $base $where istack_ma]}] $path [dict get $highest seed]]
    }
    if {[dict size $ratios] == 0} {
        refuse "a limit needs mismatch samples at one point or more"
    }
    return $ratios
}

# Returns the highest design current that meets every constraint, or a
# reason, from the grids sorted by design current and the ratios by point.
proc design_limit {grids ratios} {
    global pdc_limit_mw margin_limit_mv slack
    set greatest 0
    dict for {where entry} $ratios {
        set greatest [expr {max($greatest, [lindex $entry 0])}]
    }

    # CONSTRAINTS
    # name, point, then one value a grid, each of which must stay at or
    # below its limit
    set constraints {}
    foreach where [dict keys [lindex $grids 0 2]] {
        set ratio [expr {[dict exists $ratios $where] ? [lindex [dict get $ratios $where] 0] : $greatest}]
        set pdc {}
        set margin {}
        foreach grid $grids {
            set run [dict get [lindex $grid 2] $where]
            lappend pdc [expr {[dict get $run vdd] \
                * ([dict get $run istack_ma] * $ratio + [dict get $run ibias_ma])}]
            lappend margin [expr {$margin_limit_mv - ([dict get $run vds1_mv] - [dict get $run vdss1_mv])}]
        }
        if {[dict get [lindex $grids 0 2] $where vdd] == 1.26} {
            lappend constraints [list pdc $where $pdc $pdc_limit_mw]
        }
        lappend constraints [list headroom $where $margin 0]
    }

    # HIGHEST FEASIBLE DESIGN CURRENT
    set designs [lmap grid $grids {lindex $grid 1}]
    set best ""
    foreach constraint $constraints {
        lassign $constraint name where values limit
        if {[lindex $values 0] > $limit + $slack} {
            return [list error "$name at $where already fails at the lowest grid,\
                [lindex $grids 0 0] ([format %.4f [lindex $designs 0]] mA)"]
        }
        set crossing ""
        for {set i 1} {$i < [llength $values]} {incr i} {
            set low [lindex $values [expr {$i - 1}]]
            set high [lindex $values $i]
            if {$high > $limit + $slack} {
                set from [lindex $designs [expr {$i - 1}]]
                set to [lindex $designs $i]
                set crossing [expr {$from + ($to - $from) * ($limit - $low) / ($high - $low)}]
                break
            }
        }
        if {$crossing ne "" && ($best eq "" || $crossing < [lindex $best 0])} {
            set best [list $crossing $name $where]
        }
    }
    if {$best eq ""} {
        return [list error "every constraint holds at the highest grid, [lindex $grids end 0]\
            ([format %.4f [lindex $designs end]] mA), so the sweep does not reach the limit"]
    }
    return [list ok {*}$best $greatest]
}

# a figure of one point interpolated at a design current
proc at_design {grids where key design} {
    set designs [lmap grid $grids {lindex $grid 1}]
    set values [lmap grid $grids {dict get [lindex $grid 2] $where $key}]
    for {set i 1} {$i < [llength $designs]} {incr i} {
        set from [lindex $designs [expr {$i - 1}]]
        set to [lindex $designs $i]
        if {$design <= $to || $i == [llength $designs] - 1} {
            set low [lindex $values [expr {$i - 1}]]
            return [expr {$low + ([lindex $values $i] - $low) * ($design - $from) / ($to - $from)}]
        }
    }
}

proc split_arguments {arguments} {
    set at [lsearch -exact $arguments --]
    if {$at < 0} {
        refuse "no -- between the grids and the samples"
    }
    list [lrange $arguments 0 [expr {$at - 1}]] [lrange $arguments [expr {$at + 1}] end]
}

proc limit {arguments} {
    lassign [split_arguments $arguments] grid_paths sample_paths
    set grids [read_grids $grid_paths]
    set base_path [lindex $grid_paths 0]
    set base ""
    foreach grid $grids {
        if {[lindex $grid 0] eq $base_path} {
            set base [lindex $grid 2]
        }
    }
    set ratios [worst_ratios $base_path $base $sample_paths]
    dict for {where entry} $ratios {
        lassign $entry ratio path seed
        puts [format "worst_ratio %s = %.4f (seed %s of %s)" $where $ratio $seed [file tail $path]]
    }
    foreach grid $grids {
        puts [format "grid %s: design %.4f mA" [file tail [lindex $grid 0]] [lindex $grid 1]]
    }
    set result [design_limit $grids $ratios]
    if {[lindex $result 0] eq "error"} {
        puts "fail limit: [lindex $result 1]"
        exit 1
    }
    lassign $result - design name where greatest
    puts [format "other 1.26 V points take the greatest worst_ratio, %.4f" $greatest]
    puts [format "limit_ma = %.4f (design current at tt, bound by %s at %s)" $design $name $where]
    puts [format "ff_hot_ma = %.4f at the limit" [at_design $grids ff/bcs/85/1.26 istack_ma $design]]
    exit 0
}

# TABLE
proc table {arguments} {
    set out [lindex $arguments end]
    lassign [split_arguments [lrange $arguments 0 end-1]] grid_paths sample_paths
    set path [lindex $grid_paths 0]
    set runs [corner_runs $path [read_results $path]]
    set grids [read_grids $grid_paths]
    set base ""
    foreach grid $grids {
        if {[lindex $grid 0] eq $path} {
            set base [lindex $grid 2]
        }
    }
    set ratios [worst_ratios $path $base $sample_paths]
    set result [design_limit $grids $ratios]
    if {[lindex $result 0] eq "error"} {
        puts stderr "summarize: [lindex $result 1], so the table has no limit"
        exit 1
    }
    lassign $result - limit_ma binds where greatest

    set design ""
    foreach run $runs {
        if {[corner_name $run] eq "tt"} {
            set design $run
        }
    }
    set ends [spread_ends $runs]
    set shape [shape $runs]
    foreach result [list $ends $shape] {
        if {[lindex $result 0] eq "error"} {
            puts stderr "summarize: $path: [lindex $result 1]"
            exit 1
        }
    }
    lassign $ends - highest lowest
    lassign $shape - hot
    set s [expr {[dict get $highest istack_ma] / [dict get $lowest istack_ma]}]

    set design_ma [dict get $design istack_ma]
    set lines [list "# Generated by study/bias_block/summarize.tcl from $path and its sweep and samples; do not edit." \
        [list design_ma [plain $design_ma]] "runs \{"]
    foreach run $runs {
        lassign [fields $run run process res temp vdd istack_ma ibias_ma vds1_mv vdss1_mv] \
            name process res temp vdd stack bias vds1 vdss1
        set entry [list process $process res $res temp [plain $temp] vdd [plain $vdd] \
            stack_ratio [format %.4f [expr {$stack / $design_ma}]] bias_ma [plain $bias] \
            margin_mv [format %.1f [expr {$vds1 - $vdss1}]]]
        if {[dict exists $ratios [point $run]]} {
            lappend entry worst_ratio [format %.4f [lindex [dict get $ratios [point $run]] 0]]
        }
        lappend lines "    [list $name $entry]"
    }
    lappend lines "\}" [list spread [format %.3f $s]] \
        [list shape_high [format %.3f [expr {[dict get $highest istack_ma] / [dict get $hot istack_ma]}]]] \
        [list shape_low [format %.3f [expr {[dict get $lowest istack_ma] / [dict get $hot istack_ma]}]]] \
        [list worst_ratio_elsewhere [format %.4f $greatest]] \
        [list limit_ma [format %.4f $limit_ma]] [list limit_binds [list $binds $where]]

    # WRITE
    set temporary "$out.[pid].tmp"
    if {[catch {
        set channel [open $temporary w]
        puts $channel [join $lines \n]
        close $channel
        file rename -force $temporary $out
    } message]} {
        catch {close $channel}
        file delete -force $temporary
        refuse "cannot write $out: $message"
    }
    exit 0
}

# COMMAND
set command [lindex $argv 0]
set arguments [lrange $argv 1 end]
switch -- $command {
    spread - crossing {
        if {[llength $arguments] != 1} {
            refuse $usage
        }
        $command [lindex $arguments 0]
    }
    mismatch {
        if {[llength $arguments] ni {1 2}} {
            refuse $usage
        }
        mismatch {*}$arguments
    }
    limit {
        limit $arguments
    }
    table {
        if {[llength $arguments] < 2} {
            refuse $usage
        }
        table $arguments
    }
    default {
        refuse $usage
    }
}
