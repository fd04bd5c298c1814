namespace eval gain {
    variable headroom_figures {istack_ma vds1_mv vdss1_mv margin1_mv margin2_mv}
    variable headroom_cache [dict create]

    # Search ranges, narrower than what a design file may hold
    variable ranges {
        m1_fingers {20 300}
        m2_fingers {20 300}
        rfb_ohm    {50 1500}
        rd2_ohm    {2 150}
        rlg2_ohm   {5 500}
        cin_pf     {0.2 20}
        cfb_pf     {0.2 20}
        c2_pf      {0.2 20}
        co_pf      {0.5 20}
        cout_pf    {0.2 20}
        cdec_pf    {10 40}
        rdec_ohm   {1 30}
    }
}

# SETUP
# The specification gives the corners, feeds and limits, the bias table the
# stack current of each corner and the DC cases of the headroom check.
proc gain::setup {root} {
    variable spec
    variable limits
    variable family
    variable family_names
    variable table
    variable corners
    variable feeds
    variable paths
    variable spiral_tech
    set spec [lnaspec::read [file join $root spec uwb_lna.tcl]]
    set limits [limits $spec]
    set family [read_family [file join $root study gain spiral_family.tcl]]
    set spiral_tech [spiral::read_tech [file join $root data topmetal2.tcl]]
    set family_names [dict keys $family]
    set table [biastable::read [file join $root data bias_table.tcl]]
    set corners {}
    dict for {name corner} [dict get $spec corners] {
        set point [point_of $table $corner]
        lappend corners $name [dict merge $corner [dict create point $point]]
    }
    choose_headroom all

    # rf.sp runs the two feeds side by side as its copies a and b.
    set feeds [dict get $spec lfeed_nh]
    if {[llength $feeds] != 2} {
        refuse "rf.sp runs two feeds, and the specification gives [llength $feeds]"
    }
    set paths [dict create \
        bench [file join $root scripts bench.tcl] \
        rf [file join $root study gain rf.sp] \
        headroom [file join $root study gain headroom.sp] \
        spiral_lib [file join $root models spiral.lib]]
}

# The bias table's point of a corner, found by its contents
proc gain::point_of {table corner} {
    dict with corner {
        set run [biastable::run $table $process $res $temp $vdd]
    }
    foreach point [biastable::points $table] {
        if {[dict get $table runs $point] eq $run} {
            return $point
        }
    }
}

# Keys that the search may vary: every number and spiral, less the design
# current, and rlg2_ohm only where the design has that resistor
proc gain::free_keys {design vary} {
    variable design_keys
    if {$vary eq "none"} {
        return {}
    }
    set keys {}
    foreach {key kind least greatest} $design_keys {
        if {$kind eq "word" || $key eq "current_ma"} {
            continue
        }
        if {$key eq "rlg2_ohm" && [dict get $design rlg2_ohm] == 0} {
            continue
        }
        if {$vary eq "all" || $key in $vary} {
            lappend keys $key
        }
    }
    foreach key $vary {
        if {$vary ne "all" && $key ni $keys} {
            refuse "-vary names $key, which the search cannot vary in this design"
        }
    }
    return $keys
}

# MUTATION
# Numbers move by a log-normal factor, finger counts likewise and rounded,
# and a spiral by a normal step through the family in order of L. Each key
# moves with a chance of one in four, and at least one key moves.
proc gain::normal {} {
    set u [expr {max(1e-12, rand())}]
    set v [expr {rand()}]
    expr {sqrt(-2.0 * log($u)) * cos(2 * acos(-1) * $v)}
}

proc gain::mutate {design vary step} {
    variable ranges
    variable family_names
    variable design_keys
    set moved {}
    while {[llength $moved] == 0} {
        foreach key $vary {
            if {rand() < 0.25} {
                lappend moved $key
            }
        }
    }
    foreach key $moved {
        set value [dict get $design $key]
        set kind [lindex $design_keys [expr {[lsearch -exact $design_keys $key] + 1}]]
        switch -- $kind {
            spiral {
                set index [lsearch -exact $family_names $value]
                set jump [expr {round([normal] * max(1.0, $step * 40))}]
                if {$jump == 0} {
                    set jump [expr {rand() < 0.5 ? -1 : 1}]
                }
                set index [expr {min([llength $family_names] - 1, max(0, $index + $jump))}]
                dict set design $key [lindex $family_names $index]
            }
            count {
                lassign [dict get $ranges $key] least greatest
                set moved_value [expr {round($value * exp($step * [normal]))}]
                if {$moved_value == $value} {
                    incr moved_value [expr {rand() < 0.5 ? -1 : 1}]
                }
                dict set design $key [expr {min($greatest, max($least, $moved_value))}]
            }
            number {
                lassign [dict get $ranges $key] least greatest
                set moved_value [expr {min($greatest, max($least, $value * exp($step * [normal])))}]
                dict set design $key [format %.4g $moved_value]
            }
        }
    }
    return $design
}

# One key moved by a factor of exp(step) up or down, a finger count by at
# least one, and a spiral by one family entry for every 0.05 of step
proc gain::nudge {design key sense step} {
    variable ranges
    variable family_names
    variable design_keys
    set value [dict get $design $key]
    switch -- [lindex $design_keys [expr {[lsearch -exact $design_keys $key] + 1}]] {
        spiral {
            set index [lsearch -exact $family_names $value]
            set index [expr {$index + $sense * max(1, round($step / 0.05))}]
            set index [expr {min([llength $family_names] - 1, max(0, $index))}]
            dict set design $key [lindex $family_names $index]
        }
        count {
            lassign [dict get $ranges $key] least greatest
            set moved [expr {round($value * exp($sense * $step))}]
            if {$moved == $value} {
                incr moved $sense
            }
            dict set design $key [expr {min($greatest, max($least, $moved))}]
        }
        number {
            lassign [dict get $ranges $key] least greatest
            dict set design $key [format %.4g [expr {min($greatest, max($least, $value * exp($sense * $step)))}]]
        }
    }
    return $design
}

# JOBS
# Each job is a bench.tcl command whose run folder is the word @slot@. A
# slot is one worker's own folder, so no two runs share a folder.
proc gain::run_jobs {jobs workers run_dir} {
    variable job_state
    set job_state [dict create next 0 done 0 released {} results [lrepeat [llength $jobs] {}]]
    set slots {}
    for {set slot 0} {$slot < $workers} {incr slot} {
        lappend slots [file join $run_dir worker$slot]
    }
    set free $slots
    while {[dict get $job_state done] < [llength $jobs]} {
        while {[llength $free] && [dict get $job_state next] < [llength $jobs]} {
            set index [dict get $job_state next]
            dict incr job_state next
            set slot [lindex $free 0]
            set free [lrange $free 1 end]
            set command [lmap word [lindex $jobs $index] {string map [list @slot@ $slot] $word}]
            set channel [open |[concat $command [list 2>@1]] r]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list gain::job_output $channel $index $slot]
            dict set job_state output $index ""
        }
        vwait gain::job_state
        foreach slot [dict get $job_state released] {
            lappend free $slot
        }
        dict set job_state released {}
    }
    dict get $job_state results
}

proc gain::job_output {channel index slot} {
    variable job_state
    set output [dict get $job_state output $index]
    append output [read $channel]
    dict set job_state output $index $output
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    set results [dict get $job_state results]
    lset results $index [list $status $output]
    dict set job_state results $results
    dict incr job_state done
    dict lappend job_state released $slot
}

# EVALUATION
# The design's netlist in the current style, written to a folder of its own
proc gain::write_netlist {design folder} {
    variable family
    variable paths
    file mkdir $folder
    set path [file join $folder lna.spice]
    set channel [open $path w]
    puts -nonewline $channel [netlist $design $family [dict get $paths spiral_lib]]
    close $channel
    return $path
}

proc gain::bench_command {deck dut corner istack {parameters {}}} {
    variable paths
    set command [list tclsh [dict get $paths bench] -deck $deck -dut $dut -dir @slot@]
    foreach key {process vdd temp res cap} {
        lappend command -$key [dict get $corner $key]
    }
    foreach parameter $parameters {
        lappend command -param $parameter
    }
    lappend command -param istack=[format %.6g [expr {$istack * 1e-3}]]
}

proc gain::feed_parameters {} {
    variable feeds
    lmap copy {a b} feed $feeds {string cat lfeed_$copy= [expr {$feed * 1e-9}]}
}

# M1's margin follows from the source of M2, whose gate sits at VDD, less
# the drops of LD1 and LS1, so the rest of the design leaves it alone.
proc gain::headroom_key {design} {
    lmap key {current_ma m1_fingers m2_fingers m2_body ld1 ls1} {dict get $design $key}
}

# Points of the bias table at which the headroom is held: every point, or
# only those of the slow MOS corner at the lowest supply, where the margin is
# least (study/bias_block)
proc gain::choose_headroom {which} {
    variable table
    variable headroom_points
    set points [biastable::points $table]
    if {$which eq "slow"} {
        set lowest [tcl::mathfunc::min {*}[lmap point $points {dict get $table runs $point vdd}]]
        set points [lmap point $points {
            set run [dict get $table runs $point]
            expr {[dict get $run process] eq "ss" && [dict get $run vdd] == $lowest ? $point : [continue]}
        }]
    } elseif {$which ne "all"} {
        refuse "headroom points '$which' are not slow or all"
    }
    set headroom_points $points
}

proc gain::figures_of {result names what} {
    lassign $result status output
    if {$status} {
        refuse "$what failed: [string range [string trim $output] 0 400]"
    }
    parse_figures $output $names $what
}

# Runs every candidate at every corner and feed, and its headroom at every
# point of the bias table unless that stack was run before. A candidate whose
# runs fail gets ran 0 and the reason.
proc gain::evaluate {designs run_dir workers} {
    variable corners
    variable feeds
    variable table
    variable family
    variable paths
    variable limits
    variable headroom_cache
    variable headroom_points
    variable rf_figures
    variable headroom_figures
    set jobs {}
    set owners {}
    set new_points {}
    set index 0
    foreach design $designs {
        set dut [write_netlist $design [file join $run_dir candidate$index]]
        foreach {name corner} $corners {
            set istack [biastable::stack_ma $table [dict get $corner point] [dict get $design current_ma]]
            lappend jobs [bench_command [dict get $paths rf] $dut $corner $istack [feed_parameters]]
            lappend owners [list $index rf $name]
        }
        set key [headroom_key $design]
        foreach point $headroom_points {
            if {[dict exists $headroom_cache $key $point] || [list $key $point] in $new_points} {
                continue
            }
            lappend new_points [list $key $point]
            set run [dict get $table runs $point]
            set corner [dict create process [dict get $run process] vdd [dict get $run vdd] \
                temp [dict get $run temp] res [dict get $run res] cap typ]
            set istack [biastable::stack_ma $table $point [dict get $design current_ma]]
            lappend jobs [bench_command [dict get $paths headroom] $dut $corner $istack]
            lappend owners [list $key headroom $point]
        }
        incr index
    }
    set outputs [run_jobs $jobs $workers $run_dir]

    set cases [lrepeat [llength $designs] {}]
    set reasons [lrepeat [llength $designs] {}]
    foreach owner $owners output $outputs {
        lassign $owner who kind what
        if {$kind eq "headroom"} {
            if {[catch {figures_of $output $headroom_figures "headroom at $what"} figures]} {
                dict set headroom_cache $who $what [list failed $figures]
            } else {
                dict set headroom_cache $who $what [dict get $figures margin1_mv]
            }
            continue
        }
        set names {}
        foreach figure $rf_figures {
            lappend names ${figure}_a ${figure}_b
        }
        if {[catch {figures_of $output $names "rf at $what"} figures]} {
            lset reasons $who [concat [lindex $reasons $who] [list $figures]]
            continue
        }
        set merged [lindex $cases $who]
        foreach copy {a b} feed $feeds {
            set case [dict create]
            foreach figure $rf_figures {
                dict set case $figure [dict get $figures ${figure}_$copy]
            }
            dict set merged $what/${feed}nH $case
        }
        lset cases $who $merged
    }

    set results {}
    foreach design $designs case_figures $cases reason $reasons {
        set margins [dict create]
        foreach point $headroom_points {
            set margin [dict get $headroom_cache [headroom_key $design] $point]
            if {[lindex $margin 0] eq "failed"} {
                lappend reason [lindex $margin 1]
            }
            dict set margins $point $margin
        }
        if {[llength $reason]} {
            lappend results [dict create ran 0 reason [join $reason "; "]]
            continue
        }
        set result [score $case_figures $margins $limits]
        lappend results [dict merge $result [dict create ran 1 cases $case_figures margins $margins]]
    }
    return $results
}

# RESULT FILE
proc gain::write_result {path design result search} {
    set lines [list "# Generated by study/gain/search.tcl; do not edit." "design {"]
    foreach {key value} $design {
        lappend lines "    $key $value"
    }
    lappend lines "}"
    foreach key {score s21_worst_db s21_worst_case meets s21_meets headroom_least_mv headroom_least_point} {
        lappend lines [list $key [dict get $result $key]]
    }
    lappend lines "misses {"
    foreach miss [dict get $result misses] {
        lappend lines "    [list $miss]"
    }
    lappend lines "}" "cases {"
    dict for {case figures} [dict get $result cases] {
        lappend lines "    [list $case $figures]"
    }
    lappend lines "}" "margins {"
    dict for {point margin} [dict get $result margins] {
        lappend lines "    [list $point $margin]"
    }
    lappend lines "}" "search {"
    foreach {key value} $search {
        lappend lines "    [list $key $value]"
    }
    lappend lines "}"
    set temporary $path.tmp
    set channel [open $temporary w]
    puts $channel [join $lines \n]
    close $channel
    file rename -force $temporary $path
}
