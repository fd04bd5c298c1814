set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require lnaspec
package require textfile

set usage "usage: tclsh scripts/device_table.tcl \[-spec SPEC\] \[-out DIR\] \[-dir RUNDIR\] \[-workers N\]"

proc refuse {message} {
    puts stderr "device_table: $message"
    exit 2
}

# SWEEP
# One probe device of 20 fingers of 2 um, the unit finger of the arrays. Every
# capacitance comes from the AC currents at one frequency, because PSP's
# operating-point cgg leaves out the overlap capacitance.
set devices {sg13_lv_nmos sg13_lv_pmos}
set width_um 40
set fingers 20
set length_um 0.13
set frequency 1e9

# VDS1 falls to 0.30 V in the cold ss crossings of study/bias_block, and the
# source of M2 sits near 0.64 V at ff_hot, so the grid reaches below 0.4 V
# and above 0.5 V.
set vds_list {0.3 0.4 0.6}
set vsb_list {0 0.5 0.75}
set vgs_list {}
for {set step 0} {$step <= 28} {incr step} {
    lappend vgs_list [format %.3f [expr {0.3 + 0.025 * $step}]]
}
set quantities {id_w gm_id gds_id cgs_w cgd_w cdb_w}

# OPTIONS
proc refuse_option {message} {
    global usage
    refuse "$message\n$usage"
}

set options [textfile::options $argv [dict create -spec [file join $root spec uwb_lna.tcl] \
    -out [file join $root data] -dir [file join $root build device_table] -workers 2] refuse_option]
set workers [dict get $options -workers]
if {![regexp {^[1-9][0-9]?$} $workers]} {
    refuse "-workers '$workers' is not a whole number from 1 to 99"
}
if {[catch {lnaspec::read [dict get $options -spec]} spec]} {
    refuse $spec
}

# CONDITIONS
# VDD and the passive corners do not enter a device table, so corners that
# share process and temperature share one sweep.
set conditions [dict create]
set corner_lines {}
dict for {name corner} [lnaspec::all_corners $spec] {
    set process [dict get $corner process]
    set temp [dict get $corner temp]
    set condition ${process}_[string map {- m . p} [format %g $temp]]
    if {![dict exists $conditions $condition]} {
        dict set conditions $condition $corner
    }
    lappend corner_lines "    $name {process $process temp [format %g $temp] data $condition}"
}

# DECKS
proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc deck_text {device} {
    global frequency vds_list vsb_list vgs_list
    set sign [expr {$device eq "sg13_lv_nmos" ? 1 : -1}]
    set lines [list "* $device sweep for the device tables" \
        "xdut d g b probe" \
        "vg g 0 dc 0 ac 1" \
        "vd d 0 dc 0 ac 0" \
        "vb b 0 dc 0" \
        ".control" \
        "set noaskquit"]
    set omega "(2 * pi * $frequency)"
    set a 0
    foreach vds $vds_list {
        set b 0
        foreach vsb $vsb_list {
            lappend lines "alter vd dc = [expr {$sign * $vds}]" "alter vb dc = [expr {-$sign * $vsb}]"
            set n 0
            foreach vgs $vgs_list {
                set point ${a}_${b}_$n
                lappend lines \
                    "alter vg dc = [expr {$sign * $vgs}]" \
                    "alter vg acmag = 1" "alter vd acmag = 0" \
                    "op" \
                    "let q = [expr {-$sign}] * i(vd)" "echo \"id_$point = \$&q\"" \
                    "ac lin 1 $frequency $frequency" \
                    "let q = imag(-i(vg)) / $omega" "echo \"cgg_$point = \$&q\"" \
                    "let q = real(-i(vd))" "echo \"gm_$point = \$&q\"" \
                    "alter vg acmag = 0" "alter vd acmag = 1" \
                    "ac lin 1 $frequency $frequency" \
                    "let q = -imag(-i(vg)) / $omega" "echo \"cgd_$point = \$&q\"" \
                    "let q = real(-i(vd))" "echo \"gds_$point = \$&q\"" \
                    "let q = imag(-i(vd)) / $omega" "echo \"cdd_$point = \$&q\""
                incr n
            }
            incr b
        }
        incr a
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

set run_dir [file normalize [dict get $options -dir]]
file delete -force $run_dir
file mkdir $run_dir
set jobs {}
foreach device $devices {
    set probe [file join $run_dir $device.spice]
    write_file $probe ".subckt probe d g b\nxm d g 0 b $device w=${width_um}u l=${length_um}u ng=$fingers\n.ends\n"
    write_file [file join $run_dir $device.sp] [deck_text $device]
    dict for {condition corner} $conditions {
        lappend jobs [list $device $condition $corner]
    }
}

# RUNS
# Each job is one ngspice run with one thread in its own folder, through the
# bench runner, which loads the corner's models and checks the log.
proc start {job} {
    global root run_dir
    lassign $job device condition corner
    set command [list [info nameofexecutable] [file join $root scripts bench.tcl] \
        -deck [file join $run_dir $device.sp] -dut [file join $run_dir $device.spice] \
        -dir [file join $run_dir ${device}_$condition]]
    foreach key {process vdd temp res cap} {
        lappend command -$key [dict get $corner $key]
    }
    return [open |[concat $command [list 2>@1]] r]
}

proc finish {channel job} {
    set output [read $channel]
    if {[catch {close $channel} message]} {
        puts stderr "device_table: [lrange $job 0 1] failed\n[string trim $output]"
        return ""
    }
    set figures {}
    foreach line [split [string trim $output] \n] {
        if {![regexp {^(\S+) = (\S+)$} $line -> name value]} {
            puts stderr "device_table: [lrange $job 0 1] printed '$line'"
            return ""
        }
        dict set figures $name $value
    }
    return $figures
}

set results [dict create]
set failed 0
for {set first 0} {$first < [llength $jobs]} {incr first $workers} {
    set running {}
    foreach job [lrange $jobs $first [expr {$first + $workers - 1}]] {
        lappend running [start $job] $job
    }
    foreach {channel job} $running {
        set figures [finish $channel $job]
        if {$figures eq ""} {
            set failed 1
        }
        dict set results [lindex $job 0] [lindex $job 1] $figures
    }
}
if {$failed} {
    puts stderr "device_table: no table was written"
    exit 1
}

# TABLES
proc figure {figures name} {
    if {![dict exists $figures $name]} {
        error "figure $name is missing"
    }
    return [dict get $figures $name]
}

proc table_text {device} {
    global results conditions corner_lines vds_list vsb_list vgs_list quantities
    global width_um fingers length_um frequency
    set scale [expr {1e-6 * $width_um}]
    set lines [list \
        "# Generated by scripts/device_table.tcl from the kit's PSP models and the corners of spec/uwb_lna.tcl; do not edit." \
        "device $device" \
        "width_um $width_um" \
        "fingers $fingers" \
        "length_um $length_um" \
        "frequency_hz $frequency"]
    if {$device eq "sg13_lv_pmos"} {
        lappend lines "# vgs, vds and vsb are the magnitudes VSG, VSD and VBS"
    }
    lappend lines \
        "units {vgs V vds V vsb V id_w uA/um gm_id 1/V gds_id 1/V cgs_w fF/um cgd_w fF/um cdb_w fF/um}" \
        "vgs {$vgs_list}" "corners {" {*}$corner_lines "}" "data {"
    dict for {condition corner} $conditions {
        set figures [dict get $results $device $condition]
        lappend lines "    $condition {"
        set a 0
        foreach vds $vds_list {
            lappend lines "        $vds {"
            set b 0
            foreach vsb $vsb_list {
                set columns [dict create]
                for {set n 0} {$n < [llength $vgs_list]} {incr n} {
                    set point ${a}_${b}_$n
                    set id [figure $figures id_$point]
                    set cgg [figure $figures cgg_$point]
                    set cgd [figure $figures cgd_$point]
                    set cdd [figure $figures cdd_$point]
                    if {$id <= 0} {
                        error "$condition: drain current $id at point $point is not positive"
                    }
                    dict lappend columns id_w [format %.5g [expr {$id / $scale}]]
                    dict lappend columns gm_id [format %.5g [expr {[figure $figures gm_$point] / $id}]]
                    dict lappend columns gds_id [format %.5g [expr {[figure $figures gds_$point] / $id}]]
                    dict lappend columns cgs_w [format %.5g [expr {($cgg - $cgd) / $scale * 1e9}]]
                    dict lappend columns cgd_w [format %.5g [expr {$cgd / $scale * 1e9}]]
                    dict lappend columns cdb_w [format %.5g [expr {($cdd - $cgd) / $scale * 1e9}]]
                }
                lappend lines "            $vsb {"
                foreach quantity $quantities {
                    lappend lines "                $quantity {[dict get $columns $quantity]}"
                }
                lappend lines "            }"
                incr b
            }
            lappend lines "        }"
            incr a
        }
        lappend lines "    }"
    }
    lappend lines "}"
    return [join $lines \n]\n
}

# Both tables are written under temporary names and renamed only when both
# are complete, so a failed run leaves the previous tables whole.
set out_dir [file normalize [dict get $options -out]]
if {[catch {
    set texts {}
    foreach device $devices {
        lappend texts $device [table_text $device]
    }
} message]} {
    puts stderr "device_table: $message; no table was written"
    exit 1
}
file mkdir $out_dir
foreach {device text} $texts {
    write_file [file join $out_dir $device.tcl.new] $text
}
foreach device $devices {
    file rename -force [file join $out_dir $device.tcl.new] [file join $out_dir $device.tcl]
}
