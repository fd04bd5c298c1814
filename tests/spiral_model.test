package require tcltest 2.5
namespace import ::tcltest::*

lappend auto_path [file join $root lib]
set spiral_loading [list [catch {package require spiral} message] $message]

test spiral-model-package "lib/spiral.tcl loads with its TopMetal2 constants" -body {
    set spiral_loading
} -result {0 1.0}

set spiral_dir [file join $scratch spiral_model]
file delete -force $spiral_dir
file mkdir $spiral_dir
set spiral_kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech]
set spiral_models [file join $spiral_kit ngspice models]
set spiral_geometries {
    wide   {3 100e-6 8e-6 4e-6}
    narrow {5 80e-6 4e-6 2e-6}
}

proc spiral_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# ok, or the value against what was expected.
proc spiral_off {value expected percent} {
    if {abs($value - $expected) > abs($expected) * $percent / 100.0} {
        return "[format %.6g $value], expected [format %.6g $expected]"
    }
    return ok
}

# Each figure must be printed once, as a number, or the run is an error.
proc spiral_figures {output names} {
    set found [dict create]
    foreach name $names {
        set values [regexp -all -inline -line "^$name = (\\S+)\$" $output]
        if {[llength $values] != 2} {
            error "$name is printed [expr {[llength $values] / 2}] times in:\n$output"
        }
        set value [lindex $values 1]
        if {![string is double -strict $value]} {
            error "$name is '$value', not a number"
        }
        dict set found $name $value
    }
    return $found
}

# Runs a deck in its own folder beside the kit's .spiceinit, and returns the
# exit status and the output.
proc spiral_ngspice {name lines} {
    global spiral_dir spiral_kit
    set run_dir [file join $spiral_dir ngspice $name]
    file delete -force $run_dir
    file mkdir $run_dir
    file copy [file join $spiral_kit ngspice .spiceinit] $run_dir
    set channel [open [file join $run_dir deck.sp] w]
    puts $channel [join $lines \n]
    close $channel
    set here [pwd]
    cd $run_dir
    try {
        return [run_status ngspice -b deck.sp]
    } finally {
        cd $here
    }
}

proc spiral_instance {name plus minus geometry args} {
    lassign $geometry n d w s
    join [list x$name $plus $minus 0 inductor2 nr_r=$n d=$d w=$w s=$s {*}$args]
}

# R at DC with 1 A in, L from the impedance and C from the admittance with
# the far end open, both at 1 MHz.
proc spiral_deck {title header} {
    global root spiral_geometries
    set lines [list "* $title" {*}$header ".include \"[file join $root models spiral.lib]\"" ".option seed=1"]
    set wide [dict get $spiral_geometries wide]
    dict for {name geometry} $spiral_geometries {
        lappend lines [spiral_instance dc_$name dc_$name 0 $geometry] "idc_$name 0 dc_$name dc 1"
        lappend lines [spiral_instance series_$name series_$name 0 $geometry cox_scale=0] \
            "vseries_$name series_$name 0 dc 0 ac 1"
        lappend lines [spiral_instance shunt_$name shunt_$name open_$name $geometry] \
            "vshunt_$name shunt_$name 0 dc 0 ac 1"
    }
    lappend lines [spiral_instance extra extra 0 $wide cox_scale=0 lext=1e-9] "vextra extra 0 dc 0 ac 1"
    lappend lines [spiral_instance bare bare open_bare $wide cox_scale=0] "vbare bare 0 dc 0 ac 1"
    lappend lines .control "set num_threads=1" op
    dict for {name geometry} $spiral_geometries {
        lappend lines "let resistance_$name = v(dc_$name)" "print resistance_$name"
    }
    lappend lines "ac lin 1 1e6 1e6" "let omega = 2*pi*real(frequency)"
    dict for {name geometry} $spiral_geometries {
        lappend lines "let inductance_$name = imag(v(series_$name)/(-i(vseries_$name)))/omega" \
            "let capacitance_$name = imag(-i(vshunt_$name)/v(shunt_$name))/omega" \
            "print inductance_$name capacitance_$name"
    }
    lappend lines "let inductance_extra = imag(v(extra)/(-i(vextra)))/omega" \
        "let capacitance_bare = imag(-i(vbare)/v(bare))/omega" \
        "print inductance_extra capacitance_bare" .endc .end
    return $lines
}

proc spiral_corner_run {corner} {
    global spiral_corner_runs spiral_models
    if {![info exists spiral_corner_runs($corner)]} {
        set spiral_corner_runs($corner) [spiral_ngspice $corner [spiral_deck "spiral model at res_$corner" \
            [list ".lib $spiral_models/cornerRES.lib res_$corner"]]]
    }
    return $spiral_corner_runs($corner)
}

# INDUCTANCE BY HAND
# dout = 100 + 2*3*8 + 2*2*4 = 164 um, davg = (100 + 164)/2 = 132 um,
# rho = (164 - 100)/(164 + 100) = 64/264.
test spiral-model-wheeler-by-hand "L of n=3, d=100u, w=8u, s=4u is the modified Wheeler expression worked by hand" -body {
    set mu0 [expr {4e-7 * acos(-1)}]
    set expected [expr {2.34 * $mu0 * 3 * 3 * 132e-6 / (1 + 2.75 * 64.0 / 264.0)}]
    list [spiral_off [spiral::inductance 3 100e-6 8e-6 4e-6] $expected 0.1] [format %.4g $expected]
} -result {ok 2.096e-09}

# RESISTANCE AND CAPACITANCE BY HAND
# Path 4*3*(100 + 8) + 4*(8 + 4)*3*2 = 1584 um at 11 mohm/sq over 8 um. The
# plate is 164^2 - 100^2 = 16896 um2 with edges of 4*(164 + 100) = 1056 um.
test spiral-model-resistance-by-hand "R of n=3, d=100u, w=8u, s=4u at res_typ is 11 mohm/sq over 1584 um by 8 um" -body {
    spiral_off [spiral::resistance 3 100e-6 8e-6 4e-6 typ] [expr {0.011 * 1584 / 8.0}] 0.1
} -result ok

test spiral-model-capacitance-by-hand "C of n=3, d=100u, w=8u, s=4u is the plate and its outer and inner edges" -body {
    set expected [expr {(3.233 * 16896 + 31.175 * 1056) * 1e-18}]
    list [spiral_off [spiral::capacitance 3 100e-6 8e-6 4e-6] $expected 0.1] [format %.4g $expected]
} -result {ok 8.755e-14}

# CURRENT SHEET EXPRESSION
# The second closed form of the same paper, with its square coefficients.
# Twice and half the Wheeler value must fall outside the band.
proc spiral_current_sheet {n d w s} {
    set outer [expr {$d + 2.0 * $n * $w + 2.0 * ($n - 1) * $s}]
    set mean [expr {($d + $outer) / 2.0}]
    set fill [expr {($outer - $d) / ($outer + $d)}]
    expr {4e-7 * acos(-1) * $n * $n * $mean * 1.27 / 2 * (log(2.07 / $fill) + 0.18 * $fill + 0.13 * $fill * $fill)}
}

foreach {name geometry} {
    n1_d40        {1 40e-6 8e-6 4e-6}
    n2_d60        {2 60e-6 8e-6 4e-6}
    n4_d120       {4 120e-6 8e-6 4e-6}
    n5_d80_narrow {5 80e-6 4e-6 2e-6}
} {
    test spiral-model-current-sheet-$name "L of $geometry is within 10% of the current sheet expression, and twice or half of it is not" -body {
        set sheet [spiral_current_sheet {*}$geometry]
        set wheeler [spiral::inductance {*}$geometry]
        list [spiral_off $wheeler $sheet 10] \
            [expr {[spiral_off [expr {2 * $wheeler}] $sheet 10] ne "ok"}] \
            [expr {[spiral_off [expr {0.5 * $wheeler}] $sheet 10] ne "ok"}]
    } -result {ok 1 1}
}

# NGSPICE AGAINST THE TCL TWIN
foreach corner {typ wcs bcs} {
    foreach {name geometry} $spiral_geometries {
        test spiral-model-ngspice-$corner-$name "R, L and C of models/spiral.lib at res_$corner are within 1% of lib/spiral.tcl for $geometry" -body {
            lassign [spiral_corner_run $corner] status output
            set found [spiral_figures $output [list resistance_$name inductance_$name capacitance_$name]]
            list $status \
                [spiral_off [dict get $found resistance_$name] [spiral::resistance {*}$geometry $corner] 1] \
                [spiral_off [dict get $found inductance_$name] [spiral::inductance {*}$geometry] 1] \
                [spiral_off [dict get $found capacitance_$name] [spiral::capacitance {*}$geometry] 1]
        } -result {0 ok ok ok}
    }
}

# The wide spiral's centre line is 4*3*(100 + 8) + 4*(8 + 4)*3*2 = 1584 um,
# 198 squares of 8 um.
test spiral-model-ngspice-sheet "the sheet resistance behind ngspice's R is 7, 11 and 15 mohm at res_bcs, res_typ and res_wcs" -body {
    set squares [expr {(4 * 3 * 108 + 4 * 12 * 3 * 2) / 8.0}]
    set sheets {}
    set checks {}
    foreach {corner expected} {bcs 7 typ 11 wcs 15} {
        lassign [spiral_corner_run $corner] status output
        set sheet [expr {[dict get [spiral_figures $output resistance_wide] resistance_wide] / $squares * 1e3}]
        lappend sheets $sheet
        lappend checks [spiral_off $sheet $expected 1]
    }
    lappend checks [expr {[lindex $sheets 2] == [tcl::mathfunc::max {*}$sheets]}]
} -result {ok ok ok 1}

test spiral-model-ngspice-no-rppd "a deck without the kit's res corner fails on the undefined rsh_rppd" -body {
    lassign [spiral_ngspice no_rppd [spiral_deck "spiral model without a res corner" {}]] status output
    list [expr {$status > 0}] [string match {*rsh_rppd*} $output] [regexp -line {^resistance_wide = } $output]
} -result {1 1 0}

# Each section holds up to halfway to the next, so 247 and 273 are the
# borders, and nothing holds below 221 or above 299.
foreach {rppd expected} {
    222 bcs  246 bcs  248 typ  260 typ  272 typ  274 wcs  298 wcs
} {
    test spiral-model-ngspice-rppd-$rppd "rsh_rppd = $rppd takes the $expected sheet resistance" -body {
        lassign [spiral_ngspice rppd_$rppd [spiral_deck "spiral model at rsh_rppd $rppd" [list ".param rsh_rppd = $rppd"]]] status output
        set geometry [dict get $spiral_geometries wide]
        list $status [spiral_off [dict get [spiral_figures $output resistance_wide] resistance_wide] \
            [spiral::resistance {*}$geometry $expected] 0.1]
    } -result {0 ok}
}

foreach rppd {220 300 1000} {
    test spiral-model-ngspice-rppd-$rppd "rsh_rppd = $rppd is beyond every section and fails the run" -body {
        lassign [spiral_ngspice rppd_$rppd [spiral_deck "spiral model at rsh_rppd $rppd" [list ".param rsh_rppd = $rppd"]]] status output
        list [expr {$status > 0}] [regexp -line {^resistance_wide = } $output]
    } -result {1 0}
}

# COX_SCALE AND LEXT
test spiral-model-cox-scale "cox_scale=0 takes the capacitance away in lib/spiral.tcl and in ngspice" -body {
    lassign [spiral_corner_run typ] status output
    set bare [dict get [spiral_figures $output capacitance_bare] capacitance_bare]
    list $status [spiral::capacitance {*}[dict get $spiral_geometries wide] 0] [expr {abs($bare) < 1e-20}]
} -result {0 0.0 1}

test spiral-model-lext "lext adds to L in lib/spiral.tcl and in ngspice" -body {
    set geometry [dict get $spiral_geometries wide]
    lassign [spiral_corner_run typ] status output
    set found [spiral_figures $output {inductance_wide inductance_extra}]
    list $status \
        [spiral_off [expr {[spiral::inductance {*}$geometry 1e-9] - [spiral::inductance {*}$geometry]}] 1e-9 0.001] \
        [spiral_off [expr {[dict get $found inductance_extra] - [dict get $found inductance_wide]}] 1e-9 1]
} -result {0 ok ok}

# TECHNOLOGY CONSTANTS
set spiral_tech [file join $root scripts spiral_tech.tcl]
set spiral_copies [file join $spiral_dir kit]
file mkdir $spiral_copies

# A copy of a file with one match of a pattern replaced. A pattern that
# does not match exactly once is an error, so no refusal passes on a copy
# that was never changed.
proc spiral_changed_copy {name source pattern replacement} {
    global spiral_copies
    set text [spiral_text $source]
    set count [regsub -all -line -- $pattern $text $replacement text]
    if {$count != 1} {
        error "'$pattern' matches $count times in $source"
    }
    set path [file join $spiral_copies $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc spiral_tech_run {name args} {
    global spiral_dir spiral_tech
    set out [file join $spiral_dir tech $name]
    file delete -force $out
    file mkdir $out
    lassign [run_status tclsh $spiral_tech -out $out {*}$args] status output
    set written [glob -nocomplain -directory $out *]
    return [list $status $output $written]
}

test spiral-model-tech-fresh "models/spiral_tech.lib and data/topmetal2.tcl equal a fresh run of scripts/spiral_tech.tcl" -body {
    set out [file join $spiral_dir tech fresh]
    lassign [spiral_tech_run fresh] status output
    list $status \
        [expr {[spiral_text [file join $out models spiral_tech.lib]] eq [spiral_text [file join $root models spiral_tech.lib]]}] \
        [expr {[spiral_text [file join $out data topmetal2.tcl]] eq [spiral_text [file join $root data topmetal2.tcl]]}] \
        [lindex [split [spiral_text [file join $root models spiral_tech.lib]] \n] 0]
} -result {0 1 1 {* Generated by scripts/spiral_tech.tcl from the kit's Magic extraction rules and cornerRES.lib; do not edit.}}

set spiral_extract [file join $spiral_kit magic ihp-sg13g2-extract.tech]
set spiral_res [file join $spiral_models cornerRES.lib]

# Each case's arguments are made in its test, so that a copy that cannot be
# made fails that test alone.
set spiral_cases {
    resist_removed
        {list -extract [spiral_changed_copy resist_removed.tech $spiral_extract {^ resist \(allm7\)/metal7 +11\n} {}]}
        {*no 'resist (allm7)/metal7' for TopMetal2 in variant () of style ngspice*}
    resist_garbled
        {list -extract [spiral_changed_copy resist_garbled.tech $spiral_extract {^( resist \(allm7\)/metal7 +)15$} {\11S}]}
        {*line 115, resist of TopMetal2: '1S' is not a number*}
    resist_repeated
        {list -extract [spiral_changed_copy resist_repeated.tech $spiral_extract {^( resist \(allm7\)/metal7 +7)$} "\\1\n resist (allm7)/metal7 8"]}
        {*line 143, resist of TopMetal2 in variant (lrhc) gives 8, but *line 142, resist of TopMetal2 in variant (lrhc) gives 7*}
    area_garbled
        {list -extract [spiral_changed_copy area_garbled.tech $spiral_extract {^( defaultareacap +allm7 metal7 )3\.233$} {\13.2.33}]}
        {*line 444, defaultareacap of TopMetal2: '3.2.33' is not a number*}
    perimeter_removed
        {list -extract [spiral_changed_copy perimeter_removed.tech $spiral_extract {^ defaultperimeter +allm7 metal7 31\.175\n} {}]}
        {*no 'defaultperimeter allm7 metal7' for TopMetal2 in variant () of style ngspice*}
    extract_truncated
        {list -extract [spiral_changed_copy extract_truncated.tech $spiral_extract {^ defaultperimeter +allm7 metal7 31\.175\n(.*\n)*} {}]}
        {*ends inside the extract section, with no end*}
    extract_missing
        {list -extract [file join $spiral_copies nowhere.tech]}
        {*no Magic extraction rules at *nowhere.tech*}
    rppd_garbled
        {list -res [spiral_changed_copy rppd_garbled.lib $spiral_res {^(\.LIB res_wcs\n  \.param rsh_rhigh = 1700\n  \.param rsh_rppd  = )286\.0$} {\128,6.0}]}
        {*line 77, rsh_rppd of section res_wcs: '28,6.0' is not a number*}
    rppd_removed
        {list -res [spiral_changed_copy rppd_removed.lib $spiral_res {^  \.param rsh_rppd  = 234\.0\n(  \.param rsh_rsil  = 6\.02\n  \.param res_area  = 1\.0\n  \.param res_rpara = 1\.0\n\n\.include resistors_mod\.lib\n)} {\1}]}
        {*section res_bcs sets no rsh_rppd*}
    res_truncated
        {list -res [spiral_changed_copy res_truncated.lib $spiral_res {^\.ENDL res_wcs\n(.*\n)*} {}]}
        {*ends inside section res_wcs of line 75, with no .ENDL*}
    res_missing
        {list -res [file join $spiral_copies nowhere.lib]}
        {*no cornerRES.lib at *nowhere.lib*}
    unknown_option
        {list -output somewhere}
        {*unknown option '-output'*}
    repeated_option
        {list -res $spiral_res -res $spiral_res}
        {*option -res is given twice*}
    option_without_value
        {list -extract}
        {*option -extract needs a value*}
}

foreach {name arguments pattern} $spiral_cases {
    test spiral-model-tech-refuse-$name "scripts/spiral_tech.tcl refuses $name, says so and writes nothing" -body {
        lassign [spiral_tech_run $name {*}[eval $arguments]] status output written
        list $status [string match $pattern $output] [llength $written] \
            [expr {[string match $pattern $output] ? "" : $output}]
    } -result {2 1 0 {}}
}

test spiral-model-tech-refuse-out_missing "scripts/spiral_tech.tcl refuses an output folder that is not there" -body {
    set out [file join $spiral_dir tech out_missing nowhere]
    lassign [run_status tclsh $spiral_tech -out $out] status output
    list $status [string match {*the output folder *nowhere does not exist*} $output] [file exists $out]
} -result {2 1 0}

# REFUSALS OF LIB/SPIRAL.TCL
foreach {name call pattern} {
    n_zero        {spiral::inductance 0 100e-6 8e-6 4e-6}          {spiral: n 0 is not a whole number of turns*}
    n_fraction    {spiral::resistance 2.5 100e-6 8e-6 4e-6 typ}    {spiral: n 2.5 is not a whole number of turns*}
    d_negative    {spiral::capacitance 3 -1 8e-6 4e-6}             {spiral: d -1 is not above zero}
    w_word        {spiral::self_resonance 3 100e-6 abc 4e-6}       {spiral: w 'abc' is not a number}
    corner_name   {spiral::resistance 3 100e-6 8e-6 4e-6 nominal}  {spiral: corner 'nominal' is not one of typ, wcs, bcs}
} {
    test spiral-model-refuse-$name "lib/spiral.tcl refuses $name with a message naming it" -body {
        list [catch $call message] [string match $pattern $message]
    } -result {1 1}
}

test spiral-model-refuse-tech-file "lib/spiral.tcl refuses a constants file without tm2_carea and keeps what it had" -body {
    set path [spiral_changed_copy topmetal2.tcl [file join $root data topmetal2.tcl] {^tm2_carea \S+\n} {}]
    set before [spiral::capacitance 3 100e-6 8e-6 4e-6]
    list [catch {spiral::read_tech $path} message] [string match {spiral: *topmetal2.tcl has no tm2_carea} $message] \
        [expr {[spiral::capacitance 3 100e-6 8e-6 4e-6] == $before}]
} -result {1 1 1}
