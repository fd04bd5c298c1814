package require tcltest 2.5
namespace import ::tcltest::*

lappend auto_path [file join $root lib]
set devicetable_loading [list [catch {package require devicetable} message] $message]
set devicetable_cases [file join $test_dir cases device]
set devicetable_dir [file join $scratch device_reader]
file delete -force $devicetable_dir
file mkdir $devicetable_dir

test devicetable-package "lib/devicetable.tcl loads" -body {
    set devicetable_loading
} -result {0 1.0}

# LINEAR CASE
# Each column of cases/device/linear.tcl is a * vgs + b * vds + c * vsb + d,
# times the scale of its corner.
set devicetable_columns {
    id_w   {100 10 -20 -20}
    gm_id  {-20 2 4 24}
    gds_id {-1 -1 0.4 2}
    cgs_w  {0.4 -0.05 -0.1 0.6}
    cgd_w  {0.05 -0.1 0.02 0.45}
    cdb_w  {0.02 -0.05 -0.04 0.22}
}
set devicetable_scales {tt 1 ss_hot 0.8}
set devicetable_linear_path [file join $devicetable_cases linear.tcl]
set devicetable_linear_reading [catch {devicetable::read $devicetable_linear_path} devicetable_linear]

proc devicetable_expected {corner quantity vgs vds vsb} {
    global devicetable_columns devicetable_scales
    lassign [dict get $devicetable_columns $quantity] a b c d
    expr {[dict get $devicetable_scales $corner] * ($a * $vgs + $b * $vds + $c * $vsb + $d)}
}

proc devicetable_exact {value expected} {
    expr {abs($value - $expected) <= 1e-9 * max(1.0, abs($expected))}
}

# Every value of the linear case off its formula, over both corners, every
# quantity and each combination of the given biases
proc devicetable_misses {vgs_list vds_list vsb_list} {
    global devicetable_linear devicetable_columns devicetable_scales
    set misses {}
    foreach corner [dict keys $devicetable_scales] {
        foreach quantity [dict keys $devicetable_columns] {
            foreach vgs $vgs_list {
                foreach vds $vds_list {
                    foreach vsb $vsb_list {
                        set value [devicetable::value $devicetable_linear $corner $quantity $vgs $vds $vsb]
                        set expected [devicetable_expected $corner $quantity $vgs $vds $vsb]
                        if {![devicetable_exact $value $expected]} {
                            lappend misses "$corner $quantity at $vgs $vds $vsb: $value, expected $expected"
                        }
                    }
                }
            }
        }
    }
    return $misses
}

test devicetable-linear-read "the linear case reads with its grid and corners" -body {
    list $devicetable_linear_reading [dict get $devicetable_linear vgs] [dict get $devicetable_linear vds] \
        [dict get $devicetable_linear vsb] [dict keys [dict get $devicetable_linear corners]]
} -result {0 {0.3 0.5 0.7 0.9} {0.4 0.6} {0 0.5} {tt ss_hot}}

test devicetable-linear-grid "values at the grid points are those of the table" -body {
    devicetable_misses {0.3 0.5 0.7 0.9} {0.4 0.6} {0 0.5}
} -result {}

test devicetable-linear-between "interpolation between grid points is exact on linear columns" -body {
    devicetable_misses {0.35 0.62 0.81} {0.45 0.53} {0.1 0.37}
} -result {}

test devicetable-linear-ends "the ends of every axis are inside the table" -body {
    concat \
        [devicetable_misses {0.3 0.9} {0.47} {0.21}] \
        [devicetable_misses {0.62} {0.4 0.6} {0.21}] \
        [devicetable_misses {0.62} {0.47} {0 0.5}]
} -result {}

# Every VGS that vgs_for gives back off the one whose id_w was asked for
proc devicetable_vgs_misses {vgs_list} {
    global devicetable_linear
    set misses {}
    foreach corner {tt ss_hot} {
        foreach vgs $vgs_list {
            set target [devicetable_expected $corner id_w $vgs 0.47 0.21]
            if {[catch {devicetable::vgs_for $devicetable_linear $corner id_w $target 0.47 0.21} found]} {
                lappend misses $found
            } elseif {![devicetable_exact $found $vgs]} {
                lappend misses "$corner id_w $target: vgs $found, expected $vgs"
            }
        }
    }
    return $misses
}

test devicetable-vgs-for "vgs_for gives back the VGS of an id_w between grid points" -body {
    devicetable_vgs_misses {0.31 0.5 0.64 0.83}
} -result {}

# The targets come from the formula, so they can sit a rounding step beyond
# the interpolated ends of the column.
test devicetable-vgs-for-ends "vgs_for gives back the VGS of an id_w at the ends of the column" -body {
    devicetable_vgs_misses {0.3 0.9}
} -result {}

# MISSING CORNER AND BIAS OUTSIDE THE TABLE
test devicetable-corner-value "value refuses a corner that the table lacks" -body {
    devicetable::value $devicetable_linear ss_cold id_w 0.5 0.5 0.25
} -returnCodes error -match glob -result {*no corner ss_cold*}

test devicetable-corner-vgs-for "vgs_for refuses a corner that the table lacks" -body {
    devicetable::vgs_for $devicetable_linear ss_cold id_w 30 0.5 0.25
} -returnCodes error -match glob -result {*no corner ss_cold*}

test devicetable-vgs-below "a VGS below the grid is refused" -body {
    devicetable::value $devicetable_linear tt id_w 0.29 0.5 0.25
} -returnCodes error -match glob -result {*corner tt: vgs 0.29 V is outside*}

test devicetable-vgs-above "a VGS above the grid is refused" -body {
    devicetable::value $devicetable_linear ss_hot gm_id 0.91 0.5 0.25
} -returnCodes error -match glob -result {*corner ss_hot: vgs 0.91 V is outside*}

test devicetable-vds-below "a VDS below the grid is refused" -body {
    devicetable::value $devicetable_linear tt id_w 0.5 0.39 0.25
} -returnCodes error -match glob -result {*corner tt: vds 0.39 V is outside*}

test devicetable-vds-above "a VDS above the grid is refused" -body {
    devicetable::value $devicetable_linear ss_hot cgs_w 0.5 0.61 0.25
} -returnCodes error -match glob -result {*corner ss_hot: vds 0.61 V is outside*}

test devicetable-vsb-below "a negative VSB is refused" -body {
    devicetable::value $devicetable_linear tt id_w 0.5 0.5 -0.01
} -returnCodes error -match glob -result {*corner tt: vsb -0.01 V is outside*}

test devicetable-vsb-above "a VSB above the grid is refused" -body {
    devicetable::value $devicetable_linear ss_hot cdb_w 0.5 0.5 0.51
} -returnCodes error -match glob -result {*corner ss_hot: vsb 0.51 V is outside*}

test devicetable-target-above "vgs_for refuses an id_w above the column" -body {
    devicetable::vgs_for $devicetable_linear tt id_w 1000 0.5 0.25
} -returnCodes error -match glob -result {*corner tt: id_w 1000 is outside*}

test devicetable-target-below "vgs_for refuses an id_w below the column" -body {
    devicetable::vgs_for $devicetable_linear ss_hot id_w 2 0.5 0.25
} -returnCodes error -match glob -result {*corner ss_hot: id_w 2 is outside*}

test devicetable-quantity "value refuses a quantity that no table holds" -body {
    devicetable::value $devicetable_linear tt gmb_id 0.5 0.5 0.25
} -returnCodes error -match glob -result {*no quantity gmb_id*}

# GARBLED TABLES
# The refusal of a table, with the folder of the file left out
proc devicetable_refusal {path} {
    set name [file tail $path]
    if {![catch {devicetable::read $path} message]} {
        return "$name was read without refusal"
    }
    string map [list $path $name] $message
}

# GARBLED COPIES OF THE LINEAR CASE
# A brace inside a quoted string is escaped to keep the list balanced.
set devicetable_variants {
    column_short {"gm_id {19.2 15.2 11.2 7.2}" "gm_id {19.2 15.2 11.2}"}
    first_line {"# Generated by scripts/device_table.tcl\n" ""}
    key_twice {"fingers 20\n" "fingers 20\nwidth_um 20\n"}
    missing_data {"data ss_85\}" "data ss_125\}"}
    missing_key {"frequency_hz 1e9\n" ""}
    not_number {"id_w {14 34 54 74}" "id_w {14 34 nan 74}"}
    unknown_key {"frequency_hz 1e9\n" "frequency_hz 1e9\nsupply_v 1.2\n"}
    unknown_quantity {"cdb_w {0.176 0.18 0.184 0.188}" "cdd_w {0.176 0.18 0.184 0.188}"}
    vgs_falling {"vgs {0.3 0.5 0.7 0.9}" "vgs {0.3 0.7 0.5 0.9}"}
}
dict for {name replacements} $devicetable_variants {
    write_variant $devicetable_linear_path [file join $devicetable_dir $name.tcl] $replacements
}

proc devicetable_case {name} {
    global devicetable_dir
    devicetable_refusal [file join $devicetable_dir $name]
}

test devicetable-truncated "the nmos table cut in half is refused" -body {
    set channel [open [file join $root data sg13_lv_nmos.tcl] r]
    set text [read $channel]
    close $channel
    set path [file join $devicetable_dir truncated.tcl]
    set channel [open $path w]
    puts -nonewline $channel [string range $text 0 [expr {[string length $text] / 2}]]
    close $channel
    devicetable_refusal $path
} -match glob -result {truncated.tcl: the table is garbled*}

test devicetable-column-short "a column with one value missing is refused" -body {
    devicetable_case column_short.tcl
} -result {column_short.tcl: data tt_27 vds 0.6 vsb 0 gm_id has 3 values for 4 VGS points}

test devicetable-not-number "a column holding nan is refused" -body {
    devicetable_case not_number.tcl
} -result {not_number.tcl: data tt_27 vds 0.4 vsb 0 id_w holds 'nan', which is not a number}

test devicetable-unknown-key "an unknown key is refused by name" -body {
    devicetable_case unknown_key.tcl
} -result {unknown_key.tcl: unknown key supply_v}

test devicetable-key-twice "a key given twice is refused by name" -body {
    devicetable_case key_twice.tcl
} -result {key_twice.tcl: the table gives width_um twice}

test devicetable-missing-key "a missing key is refused by name" -body {
    devicetable_case missing_key.tcl
} -result {missing_key.tcl: missing key frequency_hz}

test devicetable-first-line "a table whose first line does not name the generator is refused" -body {
    devicetable_case first_line.tcl
} -match glob -result {first_line.tcl: the first line *scripts/device_table.tcl*}

test devicetable-missing-data "a corner that names missing data is refused" -body {
    devicetable_case missing_data.tcl
} -result {missing_data.tcl: corner ss_hot names data ss_125, which the table lacks}

test devicetable-vgs-falling "a VGS grid that does not rise is refused" -body {
    devicetable_case vgs_falling.tcl
} -result {vgs_falling.tcl: vgs does not rise at 0.7, 0.5}

test devicetable-unknown-quantity "a column of an unknown quantity is refused by name" -body {
    devicetable_case unknown_quantity.tcl
} -match glob -result {unknown_quantity.tcl: data tt_27 vds 0.6 vsb 0.5 holds *cdd_w*}

test devicetable-missing-file "a missing table is refused by name" -body {
    devicetable_case absent.tcl
} -result {no device table at absent.tcl}

# COMMITTED TABLES
proc devicetable_off {value expected percent} {
    if {abs($value - $expected) > abs($expected) * $percent / 100.0} {
        return "[format %.4g $value], expected [format %.4g $expected]"
    }
    return ok
}

test devicetable-nmos "the nmos table reads and holds the planned figures at tt, 0.6 V, 0.6 V" -body {
    set table [devicetable::read [file join $root data sg13_lv_nmos.tcl]]
    set bias {0.6 0.6 0}
    list [dict get $table device] [dict keys [dict get $table corners]] \
        [devicetable_off [devicetable::value $table tt id_w {*}$bias] 21 3] \
        [devicetable_off [devicetable::value $table tt gm_id {*}$bias] 10 3] \
        [devicetable_off [expr {[devicetable::value $table tt cgs_w {*}$bias] +
            [devicetable::value $table tt cgd_w {*}$bias]}] 1.23 3]
} -result {sg13_lv_nmos {tt ss_hot ff_cold ff_hot ss_cold ff_hot_1v14} ok ok ok}

test devicetable-pmos "the pmos table reads" -body {
    set table [devicetable::read [file join $root data sg13_lv_pmos.tcl]]
    list [dict get $table device] [dict keys [dict get $table corners]]
} -result {sg13_lv_pmos {tt ss_hot ff_cold ff_hot ss_cold ff_hot_1v14}}

# INPUTS OF A LOOKUP
test devicetable-bias-not-number "a bias that is no number is refused by name" -body {
    devicetable::value $devicetable_linear tt id_w 0.5 high 0.25
} -returnCodes error -match glob -result {*corner tt: vds 'high' is not a number}

test devicetable-target-not-number "a vgs_for target that is no number is refused" -body {
    devicetable::vgs_for $devicetable_linear tt id_w lots 0.5 0.25
} -returnCodes error -match glob -result {*corner tt: id_w target 'lots' is not a number}

test devicetable-bias-rounding "a VDS a rounding step above the grid is taken as its end" -body {
    devicetable_exact [devicetable::value $devicetable_linear tt id_w 0.5 [expr {0.6 + 1e-12}] 0.25] \
        [devicetable_expected tt id_w 0.5 0.6 0.25]
} -result 1

test devicetable-bias-just-outside "a VDS 1 uV above the grid is refused" -body {
    devicetable::value $devicetable_linear tt id_w 0.5 0.600001 0.25
} -returnCodes error -match glob -result {*corner tt: vds 0.600001 V is outside 0.4 V to 0.6 V}

test devicetable-corner-process "a table corner with an unknown process is refused by name" -body {
    set channel [open $devicetable_linear_path r]
    set text [read $channel]
    close $channel
    set path [file join $devicetable_dir process.tcl]
    set channel [open $path w]
    puts -nonewline $channel [string map {"process ss" "process xx"} $text]
    close $channel
    devicetable_refusal $path
} -result {process.tcl: corner ss_hot: process 'xx' is not tt, ss or ff}
