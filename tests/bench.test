package require tcltest 2.5
namespace import ::tcltest::*

set bench_cases [file join $test_dir cases benches]
set op_deck [file join $root benches op.sp]
set feed_ohms 0.1

proc bench_case {name} {
    global bench_cases
    file join $bench_cases $name
}

# Runs the runner with its own run folder, first on the line so that a
# case may end on an option without its value. Returns the exit status,
# the output, and whether the run folder exists.
proc bench {name args} {
    global root scratch
    set run_dir [file join $scratch bench $name]
    lassign [run_status tclsh [file join $root scripts bench.tcl] -dir $run_dir {*}$args] status output
    return [list $status $output [file exists $run_dir]]
}

proc figures {output} {
    set found [dict create]
    foreach {- name value} [regexp -all -line -inline {^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$} $output] {
        dict set found $name $value
    }
    return $found
}

proc run_header {name count} {
    global scratch
    set channel [open [file join $scratch bench $name run.sp] r]
    set lines [lrange [split [read $channel] \n] 0 [expr {$count - 1}]]
    close $channel
    return $lines
}

# ok, or what was printed against what was expected.
proc within_percent {found name expected percent} {
    if {![dict exists $found $name]} {
        return "$name was not printed"
    }
    set value [dict get $found $name]
    if {abs($value - $expected) > abs($expected) * $percent / 100.0} {
        return "$name = $value, expected $expected"
    }
    return ok
}

# 1 KOHM LOAD
# The chain is 500 + 400 + 100 ohm, so M1's nets d1 and s1 span the 400.
array set op_runs {}
foreach {corner vdd} {tt 1.2 ff_hot 1.26} {
    set idd [expr {$vdd / (1000.0 + $feed_ohms)}]
    foreach {figure expected} [list pdc_mw [expr {$vdd * $idd * 1e3}] idd_ma [expr {$idd * 1e3}] \
            vds1_mv [expr {400.0 * $idd * 1e3}]] {
        test bench-resistor-$corner-$figure "$figure of the 1 kohm load at $corner, $vdd V, is within 1% of the formula" -body {
            if {![info exists op_runs($corner)]} {
                set op_runs($corner) [bench resistor_$corner -deck $op_deck \
                    -dut [bench_case resistor_1k.spice] -corner $corner -expect pdc_mw,idd_ma,vds1_mv]
            }
            lassign $op_runs($corner) status output
            list $status [within_percent [figures $output] $figure $expected 1]
        } -result {0 ok}
    }
}

test bench-resistor-explicit "the 1 kohm load at ss, 1.14 V, -40 C, given option by option" -body {
    lassign [bench resistor_explicit -deck $op_deck -dut [bench_case resistor_1k.spice] \
        -process ss -vdd 1.14 -temp -40 -res wcs -cap wcs -expect pdc_mw] status output
    list $status [within_percent [figures $output] pdc_mw [expr {1.14 * 1.14 / 1000.1 * 1e3}] 1]
} -result {0 ok}

test bench-source-into-vdd "a DUT that drives current into VDD gives negative power and current" -body {
    lassign [bench source_into_vdd -deck $op_deck -dut [bench_case source_into_vdd.spice] \
        -corner tt -expect pdc_mw,idd_ma] status output
    set found [figures $output]
    list $status [expr {[dict get $found pdc_mw] < 0}] [expr {[dict get $found idd_ma] < 0}]
} -result {0 1 1}

# HEADERS
# These must equal what signoff writes, line for line, up to the DUT.
set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]

test bench-header-ff-hot {the header at ff_hot is signoff's} -body {
    bench header_ff_hot -deck $op_deck -dut [bench_case resistor_1k.spice] -corner ff_hot
    run_header header_ff_hot 12
} -result [list \
    "* run at ff, 1.26 V, 85 C, res bcs, cap bcs" \
    ".lib $models/cornerMOSlv.lib mos_ff" \
    ".lib $models/cornerMOShv.lib mos_ff" \
    ".lib $models/cornerRES.lib res_bcs" \
    ".lib $models/cornerCAP.lib cap_bcs" \
    ".lib $models/cornerHBT.lib hbt_typ" \
    ".lib $models/cornerDIO.lib dio_ff" \
    ".include $models/sg13g2_bondpad.lib" \
    ".option seed=1" \
    ".temp 85" \
    ".param vdd=1.26" \
    ".include \"[bench_case resistor_1k.spice]\""]

test bench-header-tt {the header at tt takes typical passives} -body {
    bench header_tt -deck $op_deck -dut [bench_case resistor_1k.spice] -corner tt
    run_header header_tt 11
} -result [list \
    "* run at tt, 1.2 V, 27 C" \
    ".lib $models/cornerMOSlv.lib mos_tt" \
    ".lib $models/cornerMOShv.lib mos_tt" \
    ".lib $models/cornerRES.lib res_typ" \
    ".lib $models/cornerCAP.lib cap_typ" \
    ".lib $models/cornerHBT.lib hbt_typ" \
    ".lib $models/cornerDIO.lib dio_tt" \
    ".include $models/sg13g2_bondpad.lib" \
    ".option seed=1" \
    ".temp 27" \
    ".param vdd=1.2"]

test bench-header-mismatch {a mismatch sample takes the mismatch sections and its seed} -body {
    lassign [bench header_mismatch -deck $op_deck -dut [bench_case resistor_1k.spice] \
        -corner ff_hot -mismatch -seed 7 -param ramp=1e-7 -expect pdc_mw] status
    list $status {*}[run_header header_mismatch 12]
} -result [list 0 \
    "* run at ff, 1.26 V, 85 C, res bcs, cap bcs" \
    ".lib $models/cornerMOSlv.lib mos_ff_mismatch" \
    ".lib $models/cornerMOShv.lib mos_ff_mismatch" \
    ".lib $models/cornerRES.lib res_bcs_mismatch" \
    ".lib $models/cornerCAP.lib cap_bcs_mismatch" \
    ".lib $models/cornerHBT.lib hbt_typ_mismatch" \
    ".lib $models/cornerDIO.lib dio_ff" \
    ".include $models/sg13g2_bondpad.lib" \
    ".option seed=7" \
    ".temp 85" \
    ".param vdd=1.26" \
    ".param ramp=1e-07"]

test bench-header-lock {a corner of another lock, its cap left out and so typical} -body {
    lassign [bench header_lock -deck $op_deck -dut [bench_case resistor_1k.spice] \
        -corner slow_cold -limits [bench_case limits/good.toml] -expect pdc_mw] status
    set lines [run_header header_lock 11]
    list $status {*}[lmap index {0 4 9 10} {lindex $lines $index}]
} -result [list 0 "* run at ss, 1.14 V, -40 C, res wcs" ".lib $models/cornerCAP.lib cap_typ" \
    ".temp -40" ".param vdd=1.14"]

test bench-spiceinit {the run folder holds the kit's .spiceinit with one thread} -body {
    bench spiceinit -deck $op_deck -dut [bench_case resistor_1k.spice] -corner tt
    set channel [open [file join $scratch bench spiceinit .spiceinit] r]
    set lines [split [string trimright [read $channel]] \n]
    close $channel
    list [llength [lsearch -all -glob $lines osdi*]] [lindex $lines end]
} -result {4 {set num_threads=1}}

# DECK DEFAULTS
# The runner's parameters follow the body, so a deck's own value is only a default.
test bench-deck-default "a deck's own .param is used when the runner gives none" -body {
    bench deck_default -deck [bench_case sets_ramp.sp] -dut [bench_case resistor_1k.spice] \
        -corner tt -expect ramp_s
} -result {0 {ramp_s = 1E-06} 1}

test bench-deck-default-replaced "the runner's -param replaces a deck's own .param" -body {
    lassign [bench deck_default_replaced -deck [bench_case sets_ramp.sp] \
        -dut [bench_case resistor_1k.spice] -corner tt -param ramp=1e-7 -expect ramp_s] status output
    set channel [open [file join $scratch bench deck_default_replaced run.sp] r]
    set tail [lrange [split [string trimright [read $channel]] \n] end-2 end]
    close $channel
    list $status $output $tail
} -result {0 {ramp_s = 1E-07} {{.param vdd=1.2} {.param ramp=1e-07} .end}}

# MEASURES
test bench-measure {a measure's line is read without its place} -body {
    bench measure -deck [bench_case measure.sp] -dut [bench_case resistor_1k.spice] \
        -corner tt -expect vdd_max,vdd_mean
} -result {0 {vdd_max = 1.200000e+00
vdd_mean = 1.200000e+00} 1}

# DUTS THAT CANNOT RUN
test bench-dut-missing {a DUT netlist that is not there is refused} -body {
    lassign [bench dut_missing -deck $op_deck -dut [bench_case nowhere.spice] -corner tt] status output written
    list $status [string match {*no DUT netlist at*nowhere.spice*} $output] \
        [regexp -line {^pdc_mw =} $output] $written
} -result {2 1 0 0}

test bench-dut-garbled {a DUT netlist cut before its .ends is refused} -body {
    lassign [bench dut_garbled -deck $op_deck -dut [bench_case garbled.spice] -corner tt] status output written
    list $status [string match {*garbled.spice ends inside the .subckt of line 1*} $output] \
        [regexp -line {^pdc_mw =} $output] $written
} -result {2 1 0 0}

set startup_deck_path [file join $root benches startup.sp]
test bench-startup-dut-missing {the start-up bench refuses a DUT netlist that is not there} -body {
    lassign [bench startup_dut_missing -deck $startup_deck_path -dut [bench_case nowhere.spice] \
        -corner tt -param ramp=1e-7] status output written
    list $status [string match {*no DUT netlist at*nowhere.spice*} $output] \
        [regexp -line {^startup_ratio =} $output] $written
} -result {2 1 0 0}

test bench-startup-dut-garbled {the start-up bench refuses a DUT netlist cut before its .ends} -body {
    lassign [bench startup_dut_garbled -deck $startup_deck_path -dut [bench_case garbled.spice] \
        -corner tt -param ramp=1e-7] status output written
    list $status [string match {*garbled.spice ends inside the .subckt of line 1*} $output] \
        [regexp -line {^startup_ratio =} $output] $written
} -result {2 1 0 0}

test bench-dut-other-name {ngspice's unknown subckt fails the run} -body {
    lassign [bench dut_other_name -deck $op_deck -dut [bench_case other_name.spice] -corner tt] status output
    list $status [string match {*unknown subckt*} $output] [regexp -line {^pdc_mw =} $output]
} -result {1 1 0}

# LOGS THAT FAIL
foreach {name pattern} {
    figure_nan      {*figure x is 'nan', not a finite number*}
    figure_inf      {*figure x is 'inf', not a finite number*}
    figure_garbage  {*figure x is '1.2.3', not a finite number*}
    figure_twice    {*figure x is printed 2 times*}
    no_figure       {*the deck printed no figure*}
    no_analysis     {*the deck ran no analysis*}
    no_vector       {*no such variable*}
    own_temperature {*the deck ran at 50 C, not 27 C*}
    near_temperature {*the deck ran at 27.02 C, not 27 C*}
} {
    test bench-log-$name "the deck $name fails and prints no figure" -body {
        lassign [bench log_$name -deck [bench_case $name.sp] -dut [bench_case resistor_1k.spice] \
            -corner tt] status output
        list $status [string match $pattern $output] [regexp -line {^x =} $output]
    } -result {1 1 0}
}

test bench-expect-missing {an expected figure that the deck never prints fails the run} -body {
    lassign [bench expect_missing -deck $op_deck -dut [bench_case resistor_1k.spice] \
        -corner tt -expect pdc_mw,gain_db] status output
    list $status [string match {*figure gain_db was not printed*} $output] \
        [regexp -line {^pdc_mw =} $output]
} -result {1 1 0}

# REFUSALS
set resistor [bench_case resistor_1k.spice]
set explicit {-process tt -vdd 1.2 -temp 27 -res typ -cap typ}
set refusals [list \
    unknown_option    [list -deck $op_deck -dut $resistor -corner tt -colour red] {*unknown option '-colour'*} \
    repeated_option   [list -deck $op_deck -dut $resistor -corner tt -corner tt] {*option -corner is given twice*} \
    no_value          [list -deck $op_deck -dut $resistor -corner tt -expect] {*option -expect needs a value*} \
    corner_nokit      [list -deck $op_deck -dut $resistor -corner nokit] {*corner 'nokit' is not in*lna.limits.toml*} \
    corner_and_vdd    [list -deck $op_deck -dut $resistor -corner tt -vdd 1.2] {*-corner and -vdd exclude each other*} \
    no_corner         [list -deck $op_deck -dut $resistor] {*missing option -process*} \
    no_cap            [list -deck $op_deck -dut $resistor {*}[lrange $explicit 0 end-2]] {*missing option -cap*} \
    no_deck           [list -dut $resistor -corner tt] {*missing option -deck*} \
    deck_missing      [list -deck [bench_case nowhere.sp] -dut $resistor -corner tt] {*no deck at*nowhere.sp*} \
    vdd_word          [list -deck $op_deck -dut $resistor {*}[lreplace $explicit 3 3 high]] {*vdd 'high' is not a plain number*} \
    vdd_suffix        [list -deck $op_deck -dut $resistor {*}[lreplace $explicit 3 3 1.2V]] {*vdd '1.2V' is not a plain number*} \
    vdd_zero          [list -deck $op_deck -dut $resistor {*}[lreplace $explicit 3 3 0]] {*vdd 0 is out of range*} \
    vdd_over          [list -deck $op_deck -dut $resistor {*}[lreplace $explicit 3 3 2.001]] {*vdd 2.001 is out of range*} \
    temp_under        [list -deck $op_deck -dut $resistor {*}[lreplace $explicit 5 5 -55.1]] {*temp -55.1 is out of range*} \
    temp_over         [list -deck $op_deck -dut $resistor {*}[lreplace $explicit 5 5 150.1]] {*temp 150.1 is out of range*} \
    process_nokit     [list -deck $op_deck -dut $resistor {*}[lreplace $explicit 1 1 nokit]] {*process 'nokit' is not one of*} \
    res_word          [list -deck $op_deck -dut $resistor {*}[lreplace $explicit 7 7 max]] {*res 'max' is not one of*} \
    seed_zero         [list -deck $op_deck -dut $resistor -corner tt -mismatch -seed 0] {*-seed '0' is not an integer*} \
    seed_over         [list -deck $op_deck -dut $resistor -corner tt -mismatch -seed 2147483648] {*-seed '2147483648' is not an integer*} \
    seed_alone        [list -deck $op_deck -dut $resistor -corner tt -seed 3] {*-seed draws a mismatch sample*} \
    mismatch_twice    [list -deck $op_deck -dut $resistor -corner tt -mismatch -mismatch] {*option -mismatch is given twice*} \
    param_form        [list -deck $op_deck -dut $resistor -corner tt -param ramp] {*-param 'ramp' is not name=value*} \
    param_name        [list -deck $op_deck -dut $resistor -corner tt -param 1ramp=1] {*-param name '1ramp' is not*} \
    param_value       [list -deck $op_deck -dut $resistor -corner tt -param ramp=fast] {*-param ramp value 'fast' is not a plain number*} \
    param_vdd         [list -deck $op_deck -dut $resistor -corner tt -param VDD=1.3] {*-param VDD is the corner's own*} \
    param_twice       [list -deck $op_deck -dut $resistor -corner tt -param ramp=1 -param ramp=2] {*-param ramp is given twice*} \
    param_twice_case  [list -deck $op_deck -dut $resistor -corner tt -param ramp=1 -param RAMP=2] {*-param RAMP is given twice*} \
    expect_twice      [list -deck $op_deck -dut $resistor -corner tt -expect pdc_mw,pdc_mw] {*-expect names pdc_mw twice*} \
    expect_empty      [list -deck $op_deck -dut $resistor -corner tt -expect pdc_mw,,idd_ma] {*-expect name '' is not*} \
    limits_explicit   [list -deck $op_deck -dut $resistor {*}$explicit -limits [bench_case limits/good.toml]] {*-limits is read only with -corner*} \
    deck_card_first   [list -deck [bench_case card_first.sp] -dut $resistor -corner tt] {*card_first.sp: the first line is not a title*} \
    deck_open_control [list -deck [bench_case open_control.sp] -dut $resistor -corner tt] {*open_control.sp ends inside the .control of line 5*} \
    deck_with_lib     [list -deck [bench_case with_lib.sp] -dut $resistor -corner tt] {*with_lib.sp: '.lib cornerMOSlv.lib mos_tt'*} \
    deck_sets_vdd     [list -deck [bench_case sets_vdd.sp] -dut $resistor -corner tt] {*sets_vdd.sp: '.param vdd=1.2' sets vdd*} \
    deck_include      [list -deck [bench_case missing_include.sp] -dut $resistor -corner tt] {*'.include nowhere.inc': no such file*} \
]
foreach name {unknown_key repeated_key vdd_string missing_temp duplicate_name unparsed_line
        no_corner vdd_over process_nokit truncated open_string nowhere} \
        pattern {{*line 6: unknown corner key voltage*} {*line 6: corner key temp is given twice*}
        {*line 4: vdd '"1.2"' is not a number*} {*corner tt has no temp*} {*corner tt is given twice*}
        {*line 4: cannot read 'vdd 1.2'*} {*no_corner.toml has no \[\[corner\]\]*}
        {*corner tt of *vdd_over.toml: vdd 2.5 is out of range*} {*process 'nokit' is not one of*}
        {*corner ff_hot has no vdd*} {*line 2: name "tt is not a string*} {*no lock file at*nowhere.toml*}} {
    lappend refusals lock_$name \
        [list -deck $op_deck -dut $resistor -corner tt -limits [bench_case limits/$name.toml]] $pattern
}

foreach {name arguments pattern} $refusals {
    test bench-refuse-$name "the runner refuses $name, names it and writes nothing" -body {
        lassign [bench refuse_$name {*}$arguments] status output written
        list $status [string match $pattern $output] $written
    } -result {2 1 0}
}

test bench-refuse-run-folder-file {a run folder that is a file is refused} -body {
    set run_dir [file join $scratch bench refuse_run_folder_file]
    file mkdir [file dirname $run_dir]
    close [open $run_dir w]
    lassign [bench refuse_run_folder_file -deck $op_deck -dut $resistor -corner tt] status output
    list $status [string match {*cannot make the run folder*} $output] [file size $run_dir]
} -result {2 1 0}

# KIT AND TOOLS
test bench-refuse-pdk-nokit {a PDK other than ihp-sg13g2 is refused} -body {
    set run_dir [file join $scratch bench refuse_pdk_nokit]
    lassign [run_status env PDK=nokit tclsh [file join $root scripts bench.tcl] -dir $run_dir \
        -deck $op_deck -dut $resistor -corner tt] status output
    list $status [string match {*PDK is 'nokit'*} $output] [file exists $run_dir]
} -result {2 1 0}

test bench-refuse-no-kit {a PDK_ROOT without the kit is refused} -body {
    set run_dir [file join $scratch bench refuse_no_kit]
    set empty [file join $scratch bench empty_pdk_root]
    file mkdir $empty
    lassign [run_status env PDK_ROOT=$empty tclsh [file join $root scripts bench.tcl] -dir $run_dir \
        -deck $op_deck -dut $resistor -corner tt] status output
    list $status [string match "*the kit has no $empty/*" $output] [file exists $run_dir]
} -result {2 1 0}

test bench-refuse-no-ngspice {a PATH without ngspice is refused} -body {
    set run_dir [file join $scratch bench refuse_no_ngspice]
    set bin [file join $scratch bench path_without_ngspice]
    file mkdir $bin
    file link -symbolic [file join $bin stdbuf] [auto_execok stdbuf]
    lassign [run_status env PATH=$bin [info nameofexecutable] [file join $root scripts bench.tcl] \
        -dir $run_dir -deck $op_deck -dut $resistor -corner tt] status output
    list $status [string match {*ngspice is not on PATH*} $output] [file exists $run_dir]
} -result {2 1 0}
