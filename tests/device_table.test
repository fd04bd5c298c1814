package require tcltest 2.5
namespace import ::tcltest::*

lappend auto_path [file join $root lib]
package require devicetable

set device_dir [file join $scratch device_table]
file delete -force $device_dir
file mkdir $device_dir
set device_cases [file join $root tests cases device]
set device_nmos [devicetable::read [file join $root data sg13_lv_nmos.tcl]]

# Runs one deck of tests/cases/device through the bench runner and returns
# its figures.
proc device_run {name deck probe corner} {
    global root device_dir device_cases
    lassign [run_status [info nameofexecutable] [file join $root scripts bench.tcl] \
        -deck [file join $device_cases $deck.sp] -dut [file join $device_cases $probe.spice] \
        -dir [file join $device_dir $name] -corner $corner] status output
    if {$status != 0} {
        error "bench.tcl exited $status:\n$output"
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> figure value]} {
            dict set figures $figure $value
        }
    }
    return $figures
}

proc device_within {value expected percent} {
    if {abs($value - $expected) > abs($expected) * $percent / 100.0} {
        return "[format %.5g $value] against [format %.5g $expected]"
    }
    return ok
}

# ONE POINT AGAINST A SECOND DECK
# At tt, VGS = VDS = 0.6 V, VSB = 0 and W = 40 um. Cgs comes from driving gate
# and drain together at 2.4 GHz, Cgd from the gate alone less that, Cdd from a
# drain driven by an AC current, and gm and gds from operating points 10 mV
# apart.
set device_point [device_run ac_point ac_point probe_40 tt]

test device-table-cgs-ac "the table's Cgs/W at tt matches a separate AC deck within 5%" -body {
    set table [expr {40e-6 * 1e-9 * [devicetable::value $device_nmos tt cgs_w 0.6 0.6 0]}]
    device_within $table [dict get $device_point cgs_ac] 5
} -result ok

test device-table-gm "the table's gm at tt matches the slope of two operating points within 5%" -body {
    set id_w [devicetable::value $device_nmos tt id_w 0.6 0.6 0]
    set table [expr {[devicetable::value $device_nmos tt gm_id 0.6 0.6 0] * $id_w * 40e-6}]
    set slope [expr {([dict get $device_point id_high] - [dict get $device_point id_low]) / 0.01}]
    device_within $table $slope 5
} -result ok

test device-table-gds "the table's gds at tt matches the slope of two operating points 10 mV apart in VDS within 5%" -body {
    set id_w [devicetable::value $device_nmos tt id_w 0.6 0.6 0]
    set table [expr {[devicetable::value $device_nmos tt gds_id 0.6 0.6 0] * $id_w * 40e-6}]
    set slope [expr {([dict get $device_point id_drain_high] - [dict get $device_point id_drain_low]) / 0.01}]
    device_within $table $slope 5
} -result ok

test device-table-cgd "the table's Cgd/W at tt matches Cgg less Cgs of the separate deck within 5%" -body {
    set table [expr {40e-6 * 1e-9 * [devicetable::value $device_nmos tt cgd_w 0.6 0.6 0]}]
    device_within $table [expr {[dict get $device_point cgg_ac] - [dict get $device_point cgs_ac]}] 5
} -result ok

test device-table-cdb "the table's Cdb/W at tt matches a current-driven drain less Cgd within 5%" -body {
    set table [expr {40e-6 * 1e-9 * [devicetable::value $device_nmos tt cdb_w 0.6 0.6 0]}]
    set cgd [expr {[dict get $device_point cgg_ac] - [dict get $device_point cgs_ac]}]
    device_within $table [expr {[dict get $device_point cdd_ac] - $cgd}] 5
} -result ok

test device-table-cgg-op "PSP's operating-point cgg would fail the same 5% comparison (DR1)" -body {
    set cgs [dict get $device_point cgs_ac]
    set cgg_op [dict get $device_point cgg_op]
    list [expr {[device_within $cgg_op $cgs 5] ne "ok"}] [expr {$cgg_op < 0.6 * $cgs}]
} -result {1 1}

# The PMOS table holds magnitudes, so its signs and its body sense are held
# to a deck at VSG = VSD = 0.6 V with the bulk 0.5 V above the source.
test device-table-pmos "the pmos table's ID, gm, gds and Cgs at tt and VSB 0.5 V match a separate deck within 5%" -body {
    set run [device_run pmos_point pmos_point probe_pmos_40 tt]
    set table [devicetable::read [file join $root data sg13_lv_pmos.tcl]]
    set id_w [devicetable::value $table tt id_w 0.6 0.6 0.5]
    set id [expr {$id_w * 40e-6}]
    list [device_within $id [dict get $run id] 5] \
        [device_within [expr {[devicetable::value $table tt gm_id 0.6 0.6 0.5] * $id}] \
            [expr {([dict get $run id_high] - [dict get $run id_low]) / 0.01}] 5] \
        [device_within [expr {[devicetable::value $table tt gds_id 0.6 0.6 0.5] * $id}] \
            [expr {([dict get $run id_drain_high] - [dict get $run id_drain_low]) / 0.01}] 5] \
        [device_within [expr {40e-6 * 1e-9 * [devicetable::value $table tt cgs_w 0.6 0.6 0.5]}] \
            [dict get $run cgs_ac] 5]
} -result {ok ok ok ok}

# FIGURES FOR DR9 AND DR11
test device-table-current-ss-hot "ID of 240 um at VGS 0.6 V and ss_hot matches a 120-finger device within 2%" -body {
    set run [device_run id_ss_hot drain_current probe_240 ss_hot]
    set table [expr {240 * 1e-6 * [devicetable::value $device_nmos ss_hot id_w 0.6 0.6 0]}]
    device_within $table [dict get $run id] 2
} -result ok

test device-table-current-ff-hot "ID of 240 um at VGS 0.6 V and ff_hot matches a 120-finger device within 2%" -body {
    set run [device_run id_ff_hot drain_current probe_240 ff_hot]
    set table [expr {240 * 1e-6 * [devicetable::value $device_nmos ff_hot id_w 0.6 0.6 0]}]
    device_within $table [dict get $run id] 2
} -result ok

test device-table-body-effect "VGS at 25 uA/um with VSB 0 V and 0.5 V at ss_hot matches a 1 mV sweep within 3 mV" -body {
    set run [device_run body_ss_hot body_effect probe_40 ss_hot]
    set table_0 [devicetable::vgs_for $device_nmos ss_hot id_w 25 0.6 0]
    set table_5 [devicetable::vgs_for $device_nmos ss_hot id_w 25 0.6 0.5]
    set sweep_0 [dict get $run vgs_vsb0]
    set sweep_5 [dict get $run vgs_vsb05]
    list [expr {abs($table_0 - $sweep_0) < 3e-3}] [expr {abs($table_5 - $sweep_5) < 3e-3}] \
        [expr {abs(($table_5 - $table_0) - ($sweep_5 - $sweep_0)) < 3e-3}]
} -result {1 1 1}

test device-table-figures-values "device_figures.tcl's ss_hot row holds the reader's figures" -body {
    lassign [run_status [info nameofexecutable] [file join $root scripts device_figures.tcl]] status output
    set row [lsearch -inline -regexp [split $output \n] {^ss_hot\s}]
    set id [format %.2f [expr {0.24 * [devicetable::value $device_nmos ss_hot id_w 0.6 0.6 0]}]]
    set shift [format %.0f [expr {1000 * ([devicetable::vgs_for $device_nmos ss_hot id_w 25 0.6 0.5] \
        - [devicetable::vgs_for $device_nmos ss_hot id_w 25 0.6 0])}]]
    list $status [expr {$id in $row}] [expr {$shift in $row}]
} -result {0 1 1}

# GENERATOR
proc device_generator {args} {
    global root
    run_status [info nameofexecutable] [file join $root scripts device_table.tcl] {*}$args
}

test device-table-wrong-kit "a run on the kit nokit writes no table and keeps the previous one" -setup {
    set out [file join $device_dir nokit_out]
    file mkdir $out
    set channel [open [file join $out sg13_lv_nmos.tcl] w]
    puts -nonewline $channel previous
    close $channel
} -body {
    set saved $::env(PDK)
    set ::env(PDK) nokit
    try {
        lassign [device_generator -out $out -dir [file join $device_dir nokit_run]] status output
    } finally {
        set ::env(PDK) $saved
    }
    set channel [open [file join $out sg13_lv_nmos.tcl] r]
    set kept [read $channel]
    close $channel
    list $status [string match "*nokit*" $output] [string match "*no table was written*" $output] \
        [lsort [glob -nocomplain -tails -directory $out *]] $kept
} -result {1 1 1 sg13_lv_nmos.tcl previous}

test device-table-unknown-option "an unknown option is refused" -body {
    device_generator -corner tt
} -match glob -result {2 *unknown option '-corner'*}

test device-table-repeated-option "an option given twice is refused" -body {
    device_generator -workers 2 -workers 3
} -match glob -result {2 *option -workers is given twice*}

test device-table-workers "a worker count of 0 is refused" -body {
    device_generator -workers 0
} -match glob -result {2 *-workers '0'*}

test device-table-dangling-option "an option without its value is refused" -body {
    device_generator -workers 2 -out
} -match glob -result {2 *-out needs a value*}

test device-table-first-line "the committed tables say that the generator wrote them" -body {
    lmap device {sg13_lv_nmos sg13_lv_pmos} {
        set channel [open [file join $root data $device.tcl] r]
        set line [gets $channel]
        close $channel
        string match "# Generated by scripts/device_table.tcl *" $line
    }
} -result {1 1}

test device-table-corners "the tables hold every corner and crossing of the specification" -body {
    lsort [dict keys [dict get $device_nmos corners]]
} -result {ff_cold ff_hot ff_hot_1v14 ss_cold ss_hot tt}

test device-table-figures-missing "device_figures.tcl refuses a table that is not there" -body {
    run_status [info nameofexecutable] [file join $root scripts device_figures.tcl] [file join $device_dir none.tcl]
} -match glob -result {2 *no device table at*}
