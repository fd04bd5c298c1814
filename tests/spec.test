package require tcltest 2.5
namespace import ::tcltest::*

lappend auto_path [file join $root lib]
set spec_loading [list [catch {package require lnaspec} message] $message]
set spec_cases [file join $scratch spec_cases]
set spec_path [file join $root spec uwb_lna.tcl]

# COPIES OF THE SPECIFICATION WITH ONE CHANGE
# A brace inside a quoted string is escaped to keep the list balanced.
set spec_variants {
    band_equal {"band_ghz {3.1 10.6}" "band_ghz {3.1 3.1}"}
    band_reversed {"band_ghz {3.1 10.6}" "band_ghz {10.6 3.1}"}
    stability_reversed {"stability_band_ghz {0.1 30}" "stability_band_ghz {30 0.1}"}
    corner_and_crossing {"ss_cold     \{process ss vdd 1.14 temp -40" "ss_hot      \{process ss vdd 1.14 temp -40"}
    corner_no_temp {"\{process tt vdd 1.2  temp 27  res" "\{process tt vdd 1.2  res"}
    corner_twice {"ff_hot  {process ff vdd 1.26 temp 85  res bcs cap bcs}" "ff_hot  {process ff vdd 1.26 temp 85  res bcs cap bcs}\n        tt {process tt vdd 1.2 temp 40 res typ cap typ}"}
    key_twice {"    lfeed_nh {0 1}\n" "    lfeed_nh {0 1}\n    vdd_v 1.14\n"}
    key_twice_nested {"        delta_max 1\n" "        delta_max 1\n        k_min 1.2\n"}
    binding_odd {"        mismatch_samples 20\n" "        mismatch_samples 20\n        k_max\n"}
    mismatch_fraction {"mismatch_samples 20" "mismatch_samples 2.5"}
    missing_key {"    vdd_v 1.2\n" ""}
    missing_nested_key {"        nf_max_db 5\n" ""}
    not_number {"s21_min_db 10" "s21_min_db ten"}
    process_unknown {"ss_hot  \{process ss" "ss_hot  \{process xx"}
    unknown_key {"    lfeed_nh {0 1}\n" "    lfeed_nh {0 1}\n    gain_db 12\n"}
    unknown_nested_key {"        area_max_um2 600000\n" "        area_max_um2 600000\n        p1db_min_dbm -20\n"}
    vdd_zero {"vdd_v 1.2" "vdd_v 0"}
    exec_touch {"return \{" "exec touch spec_touched\nreturn \{"}
    file_delete {"return \{" "file delete spec_victim\nreturn \{"}
    namespaced_loop {"return \{" "::tcl::unsupported::timerate {} 50\nreturn \{"}
    while_loop {"return \{" "while 1 {}\nreturn \{"}
}
file delete -force $spec_cases
dict for {name replacements} $spec_variants {
    write_variant $spec_path [file join $spec_cases $name.tcl] $replacements
}
close [open [file join $spec_cases empty.tcl] w]
set channel [open $spec_path r]
set spec_text [read $channel]
close $channel
set channel [open [file join $spec_cases truncated.tcl] w]
puts -nonewline $channel [string range $spec_text 0 [string first "mismatch_samples" $spec_text]+11]
close $channel

test spec-package "lib/lnaspec.tcl loads" -body {
    set spec_loading
} -result {0 1.0}

# The refusal of a case, with the folder of the case left out
proc spec_refusal {name} {
    global spec_cases
    set path [file join $spec_cases $name]
    if {![catch {lnaspec::read $path} message]} {
        return "$name was read without refusal"
    }
    string map [list $path $name] $message
}

# THE SPECIFICATION
test spec-real "spec/uwb_lna.tcl reads with its band, four corners and two crossings" -body {
    set spec [lnaspec::read [file join $root spec uwb_lna.tcl]]
    list [dict get $spec band_ghz] [dict size [dict get $spec corners]] \
        [dict size [dict get $spec crossings]] [dict keys [lnaspec::all_corners $spec]]
} -result {{3.1 10.6} 4 2 {tt ss_hot ff_cold ff_hot ss_cold ff_hot_1v14}}

# MISSING AND UNKNOWN KEYS
test spec-missing-key "a missing top-level key is refused by name" -body {
    spec_refusal missing_key.tcl
} -result {missing_key.tcl: missing key vdd_v}

test spec-missing-nested-key "a missing binding key is refused by its full name" -body {
    spec_refusal missing_nested_key.tcl
} -result {missing_nested_key.tcl: missing key binding.nf_max_db}

test spec-corner-no-temp "a corner without temp is refused by the key's full name" -body {
    spec_refusal corner_no_temp.tcl
} -result {corner_no_temp.tcl: missing key corners.tt.temp}

test spec-unknown-key "an unknown top-level key is refused by name" -body {
    spec_refusal unknown_key.tcl
} -result {unknown_key.tcl: unknown key gain_db}

test spec-unknown-nested-key "an unknown stretch key is refused by its full name" -body {
    spec_refusal unknown_nested_key.tcl
} -result {unknown_nested_key.tcl: unknown key stretch.p1db_min_dbm}

# VALUES
test spec-not-number "a word where a number belongs is refused" -body {
    spec_refusal not_number.tcl
} -result {not_number.tcl: key binding.s21_min_db: 'ten' is not a number}

test spec-vdd-zero "a supply of 0 V is refused" -body {
    spec_refusal vdd_zero.tcl
} -result {vdd_zero.tcl: key vdd_v: 0 is not above 0}

test spec-band-reversed "a band with its edges swapped is refused" -body {
    spec_refusal band_reversed.tcl
} -result {band_reversed.tcl: key band_ghz: the band 10.6 to 3.1 is reversed}

test spec-band-equal "a band with equal edges is refused" -body {
    spec_refusal band_equal.tcl
} -result {band_equal.tcl: key band_ghz: the band 3.1 to 3.1 has no width}

test spec-stability-reversed "a stability band with its edges swapped is refused" -body {
    spec_refusal stability_reversed.tcl
} -result {stability_reversed.tcl: key stability_band_ghz: the band 30 to 0.1 is reversed}

test spec-process-unknown "a process other than tt, ss and ff is refused" -body {
    spec_refusal process_unknown.tcl
} -result {process_unknown.tcl: key corners.ss_hot.process: 'xx' is not one of tt, ss, ff}

test spec-mismatch-fraction "a fractional number of mismatch samples is refused" -body {
    spec_refusal mismatch_fraction.tcl
} -result {mismatch_fraction.tcl: key binding.mismatch_samples: '2.5' is not a whole number from 1 to 999999}

# KEYS GIVEN TWICE
# A top-level key and a corner are named as in the other refusals.
test spec-binding-odd "a binding key without a value is refused" -body {
    spec_refusal binding_odd.tcl
} -result {binding_odd.tcl: key binding has a key without a value}

test spec-key-twice "a top-level key given twice is refused by name" -body {
    spec_refusal key_twice.tcl
} -result {key_twice.tcl: key vdd_v is given twice}

test spec-key-twice-nested "a binding key given twice is refused by its full name" -body {
    spec_refusal key_twice_nested.tcl
} -result {key_twice_nested.tcl: key binding.k_min is given twice}

test spec-corner-twice "a corner given twice is refused by its full name" -body {
    spec_refusal corner_twice.tcl
} -result {corner_twice.tcl: key corners.tt is given twice}

test spec-corner-and-crossing "a name both in corners and in crossings is refused" -body {
    spec_refusal corner_and_crossing.tcl
} -result {corner_and_crossing.tcl: corner ss_hot is both a corner and a crossing}

# COMMANDS IN THE FILE
# The cases name their targets relative to the working folder, so they are
# read from inside a scratch folder that holds one file to be deleted.
proc spec_sandboxed {name} {
    global scratch
    set sandbox [file join $scratch spec_sandbox]
    file delete -force $sandbox
    file mkdir $sandbox
    set channel [open [file join $sandbox spec_victim] w]
    puts $channel kept
    close $channel

    set here [pwd]
    cd $sandbox
    try {
        set refusal [spec_refusal $name]
    } finally {
        cd $here
    }

    set channel [open [file join $sandbox spec_victim] r]
    set text [string trim [read $channel]]
    close $channel
    list $refusal [glob -nocomplain -tails -directory $sandbox *] $text
}

test spec-exec "a file that runs exec is refused and touches nothing" -body {
    spec_sandboxed exec_touch.tcl
} -match glob -result {{exec_touch.tcl: cannot be read: *"exec"} spec_victim kept}

test spec-file-delete "a file that deletes a file is refused and the file stays" -body {
    spec_sandboxed file_delete.tcl
} -match glob -result {{file_delete.tcl: cannot be read: *"file"} spec_victim kept}

test spec-while "a file with an endless while loop is refused and returns" -body {
    spec_refusal while_loop.tcl
} -match glob -result {while_loop.tcl: cannot be read: *"while"}

# The loop in this case ends after 50 ms, so a reader that lets it run still
# returns.
test spec-namespaced-loop "a loop through a namespaced command is refused" -body {
    spec_refusal namespaced_loop.tcl
} -match glob -result {namespaced_loop.tcl: cannot be read: *}

# BROKEN FILES
test spec-truncated "a file cut inside a brace is refused" -body {
    spec_refusal truncated.tcl
} -match glob -result {truncated.tcl: cannot be read: *brace*}

test spec-missing-file "a missing file is refused by name" -body {
    spec_refusal absent.tcl
} -result {no specification at absent.tcl}

test spec-empty "an empty file is refused by name" -body {
    spec_refusal empty.tcl
} -result {the specification empty.tcl is empty}

# NOTHING WRITTEN AFTER A REFUSAL
# Exit status, the refusal, the files in the output folder, which is made
# empty beforehand, and whether the run folder was made.
proc spec_table_run {name} {
    global root scratch spec_cases
    set path [file join $spec_cases $name]
    set out_dir [file join $scratch spec_table $name out]
    set run_dir [file join $scratch spec_table $name run]
    file delete -force [file dirname $out_dir]
    file mkdir $out_dir

    lassign [run_status tclsh [file join $root scripts device_table.tcl] \
        -spec $path -out $out_dir -dir $run_dir] status output
    set refusal [string map [list $path $name] [lindex [regexp -inline {device_table: [^\n]*} $output] 0]]
    set written [glob -nocomplain -tails -directory $out_dir * .*]
    set written [lsearch -all -inline -not -regexp $written {^\.\.?$}]
    list $status $refusal $written [file exists $run_dir]
}

test spec-table-missing-key "device_table.tcl stops on a missing key and writes nothing" -body {
    spec_table_run missing_key.tcl
} -result {2 {device_table: missing_key.tcl: missing key vdd_v} {} 0}

test spec-table-unknown-key "device_table.tcl stops on an unknown key and writes nothing" -body {
    spec_table_run unknown_key.tcl
} -result {2 {device_table: unknown_key.tcl: unknown key gain_db} {} 0}

test spec-table-not-number "device_table.tcl stops on a word for a number and writes nothing" -body {
    spec_table_run not_number.tcl
} -result {2 {device_table: not_number.tcl: key binding.s21_min_db: 'ten' is not a number} {} 0}

test spec-table-band-reversed "device_table.tcl stops on a reversed band and writes nothing" -body {
    spec_table_run band_reversed.tcl
} -result {2 {device_table: band_reversed.tcl: key band_ghz: the band 10.6 to 3.1 is reversed} {} 0}

# AGAINST THE LOCK
# The specification repeats the locked limits, so every figure and corner is
# held equal to signoff/lna.limits.toml.
proc spec_lock_tables {kind} {
    global root
    set channel [open [file join $root signoff lna.limits.toml] r]
    set text [read $channel]
    close $channel
    set tables {}
    foreach block [lrange [split [string map [list "\[\[$kind\]\]" \x01] $text] \x01] 1 end] {
        set table {}
        foreach line [split $block \n] {
            if {[regexp {^\s*\[} $line]} {
                break
            }
            if {[regexp {^(\w+) = "?([^"]*)"?\s*$} $line -> key value]} {
                dict set table $key $value
            }
        }
        lappend tables $table
    }
    return $tables
}

test spec-lock-corners "the corners are the locked corners" -body {
    set spec [lnaspec::read [file join $root spec uwb_lna.tcl]]
    set spec_misses {}
    set names {}
    foreach corner [spec_lock_tables corner] {
        set name [dict get $corner name]
        lappend names $name
        foreach key {process vdd temp res cap} {
            set locked [expr {[dict exists $corner $key] ? [dict get $corner $key] : "typ"}]
            set ours [dict get $spec corners $name $key]
            if {[string is double -strict $locked] ? $ours != $locked : $ours ne $locked} {
                lappend spec_misses "$name $key $ours, locked $locked"
            }
        }
    }
    list $names $spec_misses
} -result {{tt ss_hot ff_cold ff_hot} {}}

test spec-lock-limits "the binding and stretch figures are the locked limits" -body {
    set spec [lnaspec::read [file join $root spec uwb_lna.tcl]]
    set keys {
        s21_min {binding s21_min_db min} s11_max {binding s11_max_db max}
        s22_max {binding s22_max_db max} nf_max {binding nf_max_db max}
        pdc {binding pdc_max_mw max} k_min {binding k_min min}
        delta_max {binding delta_max max} s21_min_mc {binding mismatch_samples samples}
        flatness {stretch s21_ripple_max_db max} iip3 {stretch iip3_min_dbm min}
        area {stretch area_max_um2 max}
    }
    set spec_misses {}
    foreach row [spec_lock_tables spec] {
        set name [dict get $row name]
        if {![dict exists $keys $name]} {
            continue
        }
        lassign [dict get $keys $name] group key bound
        set ours [dict get $spec $group $key]
        if {$ours != [dict get $row $bound]} {
            lappend spec_misses "$group.$key $ours, locked $name $bound [dict get $row $bound]"
        }
        dict unset keys $name
    }
    list [dict keys $keys] $spec_misses
} -result {{} {}}
