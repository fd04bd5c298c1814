package require tcltest 2.5
namespace import ::tcltest::*

lappend auto_path [file join $root lib]
set split_loading [list [catch {package require mismatch} split_message] $split_message]
set split_cases [file join $test_dir cases mismatch_split]
set split_dir [file join $scratch mismatch_split]
set split_script [file join $root scripts mismatch_split.tcl]
set split_bench [file join $root scripts bench.tcl]
set split_models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
set split_current {@n.xdut.xmirror.xout.nsg13_lv_nmos[ids]}
file mkdir $split_dir

proc split_case {name} {
    global split_cases
    file join $split_cases $name
}

# The script on the mirror case, each option replaced by its value in
# changes or left out for an empty one, then any extra words. Returns the
# status, the output, the table and the run folder.
proc split_run {name {changes {}} args} {
    global split_dir split_script split_current
    set folder [file join $split_dir $name]
    set options [dict create \
        -deck [split_case mirror.sp] \
        -groups [split_case mirror.groups] \
        -current $split_current \
        -dir [file join $folder run] \
        -out [file join $folder table.txt] \
        -process tt -res typ -temp 27 -vdd 1.2]
    set duts [list [split_case mirror.spice] [split_case resistors.spice]]
    set prefix {}
    dict for {option value} $changes {
        if {$option eq "env"} {
            set prefix [list env {*}$value]
        } elseif {$option eq "-dut"} {
            set duts $value
        } elseif {$value eq ""} {
            dict unset options $option
        } else {
            dict set options $option $value
        }
    }
    set words [dict get $options]
    foreach dut $duts {
        lappend words -dut $dut
    }
    lassign [run_status {*}$prefix tclsh $split_script {*}$words {*}$args] status output
    list $status $output [file join $folder table.txt] [file join $folder run]
}

# A copy of a case with each old string replaced, in the scratch folder
proc split_variant {name target replacements} {
    global split_dir
    write_variant [split_case $name] [file join $split_dir cases $target] $replacements
}

# Status, whether the message is the script's and names the fault, and
# whether nothing was written
proc split_refusal {result pattern} {
    lassign $result status output table folder
    list $status [regexp -- "^mismatch_split: .*$pattern" $output] \
        [expr {![file exists $table] && ![file exists $folder]}]
}

# Lines of a table as {kind key dict}, keyed by path, group name or total
proc split_table {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set rows [dict create]
    foreach line [split [string trim $text] \n] {
        set fields [dict create]
        foreach word [lrange $line 1 end] {
            regexp {^([^=]+)=(.*)$} $word -> key value
            dict set fields $key $value
        }
        switch -- [lindex $line 0] {
            device {dict set rows device [dict get $fields path] $fields}
            group {dict set rows group [dict get $fields name] $fields}
            total {dict set rows total $fields}
        }
    }
    return $rows
}

proc split_figures {output names} {
    lmap name $names {
        if {![regexp -line "^$name = (\\S+)$" $output -> value] || ![textfile::is_number $value]} {
            error "no figure $name in: $output"
        }
        expr {double($value)}
    }
}

# ok, or the value against what was expected
proc split_off {value expected percent} {
    if {abs($value - $expected) > abs($expected) * $percent / 100.0} {
        return "[format %.6g $value], expected [format %.6g $expected]"
    }
    return ok
}

# Runs commands two at a time and returns their outputs in order. A
# command that fails is an error that names it.
proc split_pool {commands} {
    global split_pool_finished split_pool_outputs split_pool_failed
    set split_pool_outputs [lrepeat [llength $commands] ""]
    set split_pool_failed {}
    set split_pool_finished 0
    set next 0
    while {$split_pool_finished < [llength $commands]} {
        while {$next < [llength $commands] && $next - $split_pool_finished < 2} {
            set channel [open |[concat [lindex $commands $next] {< /dev/null 2>@1}] r]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list split_pool_read $channel $next]
            incr next
        }
        vwait split_pool_finished
    }
    if {[llength $split_pool_failed]} {
        set index [lindex $split_pool_failed 0]
        error "[lindex $commands $index] failed: [lindex $split_pool_outputs $index]"
    }
    return $split_pool_outputs
}

proc split_pool_read {channel index} {
    global split_pool_finished split_pool_outputs split_pool_failed
    lset split_pool_outputs $index [lindex $split_pool_outputs $index][read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    if {[catch {close $channel}]} {
        lappend split_pool_failed $index
    }
    incr split_pool_finished
}

# Sample sigma over the mean
proc split_spread {values} {
    set count [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    expr {sqrt($squares / ($count - 1)) / $mean}
}

proc split_seeds {name deck duts count figure} {
    global split_dir split_bench
    set commands {}
    for {set seed 1} {$seed <= $count} {incr seed} {
        set command [list tclsh $split_bench -deck $deck]
        foreach dut $duts {
            lappend command -dut $dut
        }
        lappend command -dir [file join $split_dir $name seed$seed] -process tt -res typ -cap typ \
            -temp 27 -vdd 1.2 -mismatch -seed $seed
        lappend commands $command
    }
    lmap output [split_pool $commands] {
        lindex [split_figures $output $figure] 0
    }
}

test mismatch-split-package "lib/mismatch.tcl loads" -body {
    set split_loading
} -result {0 1.0}

# NUMERIC REDUCTIONS
test mismatch-split-mos-sigma "gate-referred sigma of made-up parameters against the hand sum" -body {
    # 2 mV from the threshold and 1.5 mV from current factor, width and length over gm/ID 10
    split_off [mismatch::mos_sigma_mv {delvto 0.004 factuo 0.01 dw 1e-8 dl 1e-8} 1e-6 1e-6 4 10] 2.5 1e-9
} -result ok

test mismatch-split-combine "terms add in quadrature" -body {
    split_off [mismatch::combine {3 4 12}] 13 1e-12
} -result ok

test mismatch-split-network-unequal "two unequal resistors in series weigh their sigmas by share" -body {
    set split_network [mismatch::network {{a n1 100 0.02} {n1 b 300 0.01}} a b]
    list [split_off [dict get $split_network ohm] 400 1e-9] \
        [split_off [dict get $split_network sigma] [expr {hypot(0.25 * 0.02, 0.75 * 0.01)}] 1e-9]
} -result {ok ok}

test mismatch-split-network-parallel "two parallel strings of two equal units have half the unit sigma" -body {
    set split_network [mismatch::network {{a n1 50 0.01} {n1 b 50 0.01} {a n2 50 0.01} {n2 b 50 0.01}} a b]
    list [split_off [dict get $split_network ohm] 50 1e-9] [split_off [dict get $split_network sigma] 0.005 1e-9]
} -result {ok ok}

test mismatch-split-network-open "a unit off the path between the ends is refused" -body {
    list [catch {mismatch::network {{a b 100 0.01} {b c 100 0.01} {d e 100 0.01}} a b} split_message] $split_message
} -result {1 {a resistor is not connected between a and b}}

foreach {split_name split_devices split_order split_top split_terms} {
    first_term_first {
        {path x1 group core contribution 2.0} {path x2 group core contribution 1.0}
        {path x3 group amplifier contribution 1.5}
    } {core amplifier} core {core x1 amplifier x3}
    second_term_first {
        {path x1 group core contribution 1.0} {path x2 group core contribution 2.0}
        {path x3 group amplifier contribution 1.5}
    } {core amplifier} core {core x2 amplifier x3}
    second_group_largest {
        {path x1 group core contribution 1.0} {path x2 group core contribution 0.5}
        {path x3 group amplifier contribution 0.4} {path x4 group amplifier contribution 2.0}
    } {amplifier core} amplifier {amplifier x4 core x1}
    first_group_largest {
        {path x4 group amplifier contribution 2.0} {path x3 group amplifier contribution 0.4}
        {path x2 group core contribution 0.5} {path x1 group core contribution 1.0}
    } {amplifier core} amplifier {amplifier x4 core x1}
} {
    test mismatch-split-rank-$split_name "groups by sigma, largest first, with the largest term of each by value" -body {
        set split_ranked [mismatch::rank $split_devices]
        set split_found {}
        foreach split_group [dict get $split_ranked groups] {
            lappend split_found [dict get $split_group name] [dict get $split_group largest]
        }
        list [lmap split_group [dict get $split_ranked groups] {dict get $split_group name}] \
            [dict get $split_ranked largest_group] $split_found
    } -result [list $split_order $split_top $split_terms]
}

test mismatch-split-rank-total "the total is the quadrature sum of the groups" -body {
    set split_ranked [mismatch::rank {
        {path x1 group core contribution 3.0} {path x2 group core contribution 4.0}
        {path x3 group amplifier contribution 12.0}
    }]
    split_off [dict get $split_ranked total] 13 1e-9
} -result ok

# RPPD UNIT
# r3_cmc with sw_mman=1 varies the body's sheet resistance, width and
# length, and not the contacts. The formula stands against a Monte Carlo
# of 200 seeds, and its nominal unit against a simulation.
set split_unit_duts [list [split_case resistors.spice]]
set split_unit [mismatch::rppd_unit [mismatch::read_rppd_kit $split_models typ] 1e-6 2e-6 0 1 27]

test mismatch-split-unit-nominal "the formula's unit resistance is the simulated one" -body {
    lassign [run_status tclsh $split_bench -deck [split_case unit.sp] -dut [split_case resistors.spice] \
        -dir [file join $split_dir unit_nominal] -process tt -res typ -cap typ -temp 27 -vdd 1.2] \
        split_status split_output
    list $split_status [split_off [dict get $split_unit ohm] [lindex [split_figures $split_output unit_ohm] 0] 0.05]
} -result {0 ok}

test mismatch-split-unit-sigma "the formula's unit sigma is within 15% of a 200-seed Monte Carlo" -body {
    set split_values [split_seeds unit_seeds [split_case unit.sp] $split_unit_duts 200 unit_ohm]
    list [llength $split_values] [split_off [dict get $split_unit sigma] [split_spread $split_values] 15]
} -result {200 ok}

# MIRROR
# The output current's sensitivity to the output gate is gm/(1 + gm R)
# from an op of its own, the input gate moves it the other way, and the
# predicted sigma stands against a Monte Carlo.
set split_mirror [split_run mirror]
set split_duts [list [split_case mirror.spice] [split_case resistors.spice]]

proc split_mirror_rows {} {
    global split_mirror
    lassign $split_mirror status output table
    if {$status != 0} {
        error "the mirror run failed: $output"
    }
    split_table $table
}

proc split_operating_point {} {
    global split_bench split_dir split_duts
    set command [list tclsh $split_bench -deck [split_case mirror_op.sp]]
    foreach dut $split_duts {
        lappend command -dut $dut
    }
    lappend command -dir [file join $split_dir mirror_op] -process tt -res typ -cap typ -temp 27 -vdd 1.2
    lassign [run_status {*}$command] status output
    if {$status != 0} {
        error "the op of the mirror failed: $output"
    }
    split_figures $output {iout gm vsource}
}

test mismatch-split-mirror-run "the mirror runs and writes its table to the file and to stdout" -body {
    lassign $split_mirror split_status split_output split_table
    set split_channel [open $split_table r]
    set split_text [string trim [read $split_channel]]
    close $split_channel
    list $split_status [expr {$split_text eq [string trim $split_output]}] [llength [split $split_text \n]]
} -result {0 1 6}

test mismatch-split-mirror-output-gate "the output gate step matches gm dV / (1 + gm R) within 3%" -body {
    lassign [split_operating_point] split_iout split_gm split_vsource
    set split_resistance [expr {$split_vsource / $split_iout}]
    set split_expected [expr {$split_gm * 1e-3 / (1 + $split_gm * $split_resistance) / $split_iout * 100}]
    split_off [dict get [split_mirror_rows] device xdut.xmirror.xout sens_pct_per_mv] $split_expected 3
} -result ok

test mismatch-split-mirror-input-gate "the input gate step moves the current the other way, by about as much" -body {
    set split_rows [split_mirror_rows]
    set split_input [dict get $split_rows device xdut.xmirror.xin sens_pct_per_mv]
    set split_output [dict get $split_rows device xdut.xmirror.xout sens_pct_per_mv]
    list [expr {$split_input < 0 && $split_output > 0}] [split_off [expr {-$split_input}] $split_output 10]
} -result {1 ok}

test mismatch-split-mirror-chain "the chain's voltage is the op's, and its sigma is the unit's over the root of 3" -body {
    lassign [split_operating_point] split_iout split_gm split_vsource
    set split_row [dict get [split_mirror_rows] device xdut.xmirror.xdegen]
    list [dict get $split_row kind] [split_off [dict get $split_row voltage_mv] [expr {$split_vsource * 1000}] 0.1] \
        [split_off [dict get $split_row resistance_sigma_pct] [expr {[dict get $split_unit sigma] * 100 / sqrt(3)}] 0.1]
} -result {rppd ok ok}

test mismatch-split-mirror-ranking "groups run largest first, and each names its largest term" -body {
    set split_rows [split_mirror_rows]
    set split_reference [dict get $split_rows group reference]
    set split_output [dict get $split_rows group output]
    list [expr {[dict get $split_reference sigma_pct] > [dict get $split_output sigma_pct]}] \
        [dict get $split_reference largest] [dict get $split_output largest] [dict get $split_rows total largest_group]
} -result {1 xdut.xmirror.xin xdut.xmirror.xout reference}

test mismatch-split-mirror-order "groups and paths given smallest first are still ranked by value" -body {
    set split_groups [split_variant mirror.groups reversed.groups {
        "group reference {xdut.xmirror.xin}\n" ""
        "group output {xdut.xmirror.xout xdut.xmirror.xdegen}\n"
        "group output {xdut.xmirror.xdegen xdut.xmirror.xout}\ngroup reference {xdut.xmirror.xin}\n"
    }]
    lassign [split_run reversed [list -groups $split_groups]] split_status split_output
    list $split_status [expr {$split_output eq [lindex $split_mirror 1]}]
} -result {0 1}

test mismatch-split-mirror-monte-carlo "the predicted sigma is within 0.7 to 1.4 of a 60-seed Monte Carlo" -body {
    set split_values [split_seeds mirror_seeds [split_case mirror_op.sp] $split_duts 60 iout]
    set split_ratio [expr {[dict get [split_mirror_rows] total sigma_pct] / ([split_spread $split_values] * 100)}]
    list [llength $split_values] [expr {$split_ratio >= 0.7 && $split_ratio <= 1.4}] [format %.2f $split_ratio]
} -match glob -result {60 1 *}

# REFUSALS
set split_refusals [list \
    no_group "xdut.xmirror.xin is in no group" \
        [list -groups [split_variant mirror.groups no_group.groups {"group reference {xdut.xmirror.xin}\n" ""}]] {} \
    no_device "xdut.xmirror.xnone in group reference names no MOS device" \
        [list -groups [split_variant mirror.groups no_device.groups {
            {{xdut.xmirror.xin}} {{xdut.xmirror.xin xdut.xmirror.xnone}}}]] {} \
    two_groups "xdut.xmirror.xin is in group reference and in group output" \
        [list -groups [split_variant mirror.groups two_groups.groups {
            {{xdut.xmirror.xout xdut.xmirror.xdegen}} {{xdut.xmirror.xout xdut.xmirror.xin xdut.xmirror.xdegen}}}]] {} \
    repeated_group "group output is given twice" \
        [list -groups [split_variant mirror.groups repeated_group.groups {
            "group output {xdut.xmirror.xout xdut.xmirror.xdegen}"
            "group output {xdut.xmirror.xout}\ngroup output {xdut.xmirror.xdegen}"}]] {} \
    malformed_line "line 2: .* is not 'group NAME" \
        [list -groups [split_variant mirror.groups malformed.groups [list \
            "group reference {xdut.xmirror.xin}" "group reference {xdut.xmirror.xin"]]] {} \
    own_control "has its own .control block" [list -deck [split_case mirror_op.sp]] {} \
    unknown_option "unknown option '-speed'" {} {-speed 1} \
    repeated_option "option -temp is given twice" {} {-temp 85} \
    missing_option "missing option -groups" {-groups {}} {} \
    step_zero "-step '0' is not a number above 0 V" {} {-step 0} \
    step_negative "-step '-0.001' is not a number above 0 V" {} {-step -0.001} \
    step_text "-step 'small' is not a number above 0 V" {} {-step small} \
    current_number "-current '4.6e-05' is a number" {-current 4.6e-05} {} \
    twice_instantiated "subckt mirror holds xdut.xmirror.xin and is instantiated 2 times" \
        [list -deck [split_variant mirror.sp twice.sp {"xdut in out vss block\n" \
            "xdut in out vss block\nxtwin in out vss block\n"}]] {} \
    wrong_kit "PDK is 'nokit'" {env {PDK=nokit}} {} \
]

foreach {split_name split_pattern split_changes split_extra} $split_refusals {
    test mismatch-split-refuse-$split_name "refused with status 2 and a message, and nothing is written" -body {
        split_refusal [split_run refuse_$split_name $split_changes {*}$split_extra] $split_pattern
    } -result {2 1 1}
}

# KIT FILES
# Copies of the four files the split reads, one left out or garbled. A
# garbled string must stand in the file at least once, and every
# occurrence of it is replaced.
proc split_models_copy {name {left_out {}} {replacements {}}} {
    global split_dir split_models
    set folder [file join $split_dir models_$name]
    file delete -force $folder
    file mkdir $folder
    foreach file {sg13g2_moslv_mismatch.lib sg13g2_moslv_mod_mismatch.lib resistors_mod_mismatch.lib cornerRES.lib} {
        if {$file eq $left_out} {
            continue
        }
        set channel [open [file join $split_models $file] r]
        set text [read $channel]
        close $channel
        if {[dict exists $replacements $file]} {
            foreach {old new} [dict get $replacements $file] {
                if {[string first $old $text] < 0} {
                    error "'$old' is not in $file"
                }
                set text [string map [list $old $new] $text]
            }
        }
        set channel [open [file join $folder $file] w]
        puts -nonewline $channel $text
        close $channel
    }
    return $folder
}

test mismatch-split-kit-copy "a faithful copy of the kit files gives the kit's table" -body {
    lassign [split_run kit_copy [list -models [split_models_copy faithful]]] split_status split_output
    list $split_status [expr {$split_output eq [lindex $split_mirror 1]}]
} -result {0 1}

foreach {split_name split_pattern split_left_out split_replacements} {
    missing_file "no kit file at .*sg13g2_moslv_mismatch.lib" sg13g2_moslv_mismatch.lib {}
    garbled_mos "sg13g2_lv_nmos_delvto_mm is '0.00x39', not a number" {} {
        sg13g2_moslv_mismatch.lib {{delvto_mm  = 0.0039} {delvto_mm  = 0.00x39}}
    }
    garbled_rppd "smm_rsh is '1.5%', not a number" {} {
        resistors_mod_mismatch.lib {{+smm_rsh=1.5 ; relative standard deviation for rsh [%]} {+smm_rsh=1.5%}}
    }
    changed_draw "sg13_lv_pmos does not draw delvto" {} {
        sg13g2_moslv_mod_mismatch.lib {pmos_delvto_mm/sqrt(m*l*w*1e12) pmos_delvto_mm/sqrt(l*w*1e12)}
    }
} {
    test mismatch-split-kit-$split_name "a kit file left out or garbled is refused, naming it, and nothing is written" -body {
        set split_folder [split_models_copy $split_name $split_left_out $split_replacements]
        split_refusal [split_run kit_$split_name [list -models $split_folder]] $split_pattern
    } -result {2 1 1}
}

# SIMULATION FAULTS
test mismatch-split-missing-figure "a current vector that does not exist fails the run, and no table is written" -body {
    lassign [split_run missing_figure [list -current {@n.xdut.xmirror.xnone.nsg13_lv_nmos[ids]}]] \
        split_status split_output split_table
    list $split_status [regexp {^mismatch_split: the simulation failed:.*xnone} $split_output] [file exists $split_table]
} -result {1 1 0}

test mismatch-split-constant-current "a vector that no source moves fails the run instead of giving a zero sigma" -body {
    lassign [split_run constant_current [list -current v(out)]] split_status split_output split_table
    list $split_status [regexp {^mismatch_split: v\(out\) moves with none of the sources} $split_output] \
        [file exists $split_table]
} -result {1 1 0}

test mismatch-split-clean-log "the mirror's log holds no singular matrix and no error" -body {
    set split_channel [open [file join [lindex $split_mirror 3] run.log] r]
    set split_text [read $split_channel]
    close $split_channel
    regexp -all -nocase {singular matrix|timestep too small|error} $split_text
} -result 0
