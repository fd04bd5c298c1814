package require tcltest 2.5
namespace import ::tcltest::*

set tile_cases [file join $test_dir cases tile]

proc magic_run {script args} {
    global magicrc root
    run_status magic -dnull -noconsole -rcfile $magicrc [file join $root $script] {*}$args
}

proc tile_case {name} {
    global tile_cases scratch
    set out_dir [file join $scratch tile $name]
    lassign [magic_run scripts/tile.tcl [file join $tile_cases $name.tcl] $out_dir] status output
    set written [glob -nocomplain -directory $out_dir *.mag *.gds]
    return [list $status [regexp -inline {tile: [^\n]*} $output] [llength $written]]
}

# Devices of a GDS, as Magic extracts them: a list of {drain gate source body w l}.
proc extracted_devices {gds cell} {
    global scratch extracted
    if {[info exists extracted($gds)]} {
        return $extracted($gds)
    }
    set out_dir [file join $scratch extract $cell]
    file delete -force $out_dir
    lassign [magic_run tests/extract_devices.tcl $gds $cell $out_dir] status output
    if {$status != 0} {
        error "extraction of $cell failed: $output"
    }
    set channel [open [file join $out_dir $cell.spice] r]
    set netlist [read $channel]
    close $channel
    set devices {}
    foreach line [split $netlist \n] {
        if {[regexp {^X\S+ (\S+) (\S+) (\S+) (\S+) sg13_lv_nmos .*\mw=([0-9.]+)u .*\ml=([0-9.]+)u} \
                $line -> drain gate source body w l]} {
            lappend devices [list $drain $gate $source $body $w $l]
        } elseif {[regexp {^X\S+ .*sg13_lv_} $line]} {
            error "unparsed device line: $line"
        }
    }
    if {[llength $devices] == 0} {
        error "no sg13_lv_nmos in the extraction of $cell"
    }
    set extracted($gds) $devices
    return $devices
}

# Gate width on the net G, finger count, the set of drain and source nets,
# and how many dummies have all four terminals on VSS.
proc array_facts {devices} {
    set gate_width 0.0
    set fingers 0
    set channel_nets {}
    set dummies 0
    set lengths {}
    foreach device $devices {
        lassign $device drain gate source body w l
        lappend lengths $l
        if {$gate eq "G"} {
            set gate_width [expr {$gate_width + $w}]
            incr fingers
            lappend channel_nets [lsort [list $drain $source]]
        } elseif {"$drain $gate $source $body" eq "VSS VSS VSS VSS"} {
            incr dummies
        }
    }
    return [dict create gate_width [format %.3f $gate_width] fingers $fingers \
        channel_nets [lsort -unique $channel_nets] dummies $dummies \
        lengths [lsort -unique $lengths]]
}

# REFUSALS
test tile-refuse-missing {a sizes file that does not exist is refused} -body {
    lassign [tile_case does_not_exist] status message written
    list $status [string match {*cannot read the sizes file*does_not_exist.tcl*} $message] $written
} -result {2 1 0}

foreach {name pattern} {
    garbled        {*is not a Tcl dict*}
    odd_length     {*is not a Tcl dict*}
    empty_file     {*has no key cell*}
    no_cell        {*has no key cell*}
    no_m1          {*has no key m1*}
    bad_cell_name  {*is not a plain identifier*}
    zero           {*fingers '0' is not a positive integer*}
    negative       {*fingers '-4' is not a positive integer*}
    fraction       {*fingers '2.5' is not a positive integer*}
    word           {*fingers 'eight' is not a positive integer*}
    hex            {*fingers '0x10' is not a positive integer*}
    empty_count    {*fingers '' is not a positive integer*}
} {
    test tile-refuse-$name "the sizes case $name is refused and nothing is written" -body {
        lassign [tile_case $name] status message written
        list $status [string match $pattern $message] $written
    } -result {2 1 0}
}

# SMALLEST COUNTS
# One finger is just inside the limit that zero is just past.
foreach {name count} {one 1 three 3} {
    test tile-count-$name "$count finger(s) give $count device(s) of 2 um on G" -body {
        lassign [tile_case $name] status message written
        set facts [array_facts [extracted_devices \
            [file join $scratch tile $name tcase_$name.gds] tcase_$name]]
        list $status $written [dict get $facts fingers] [dict get $facts gate_width] \
            [dict get $facts dummies]
    } -result [list 0 2 $count [format %.3f [expr {2.0 * $count}]] 2]
}

# SIGNED-OFF ARRAYS
# These read the layouts that make has built and that signoff judges.
foreach {cell count} {m1_array_small 8 m1_array 120} {
    set gds [file join $root build $cell $cell.gds]

    test tile-$cell-gate-width "$cell has $count fingers of 2 um, 0.13 um long, on G" -body {
        set facts [array_facts [extracted_devices $gds $cell]]
        list [dict get $facts fingers] [dict get $facts gate_width] [dict get $facts lengths]
    } -result [list $count [format %.3f [expr {2.0 * $count}]] 0.13]

    test tile-$cell-channels "every finger of $cell runs between D and S" -body {
        dict get [array_facts [extracted_devices $gds $cell]] channel_nets
    } -result {{D S}}

    test tile-$cell-dummies "$cell has one shorted dummy at each end" -body {
        dict get [array_facts [extracted_devices $gds $cell]] dummies
    } -result 2
}

# REBUILD
test tile-rerun "a second run over an earlier layout of the same cell replaces it" -body {
    set out_dir [file join $scratch tile rerun]
    foreach name {rerun_four rerun_two} {
        magic_run scripts/tile.tcl [file join $tile_cases $name.tcl] $out_dir
    }
    dict get [array_facts [extracted_devices [file join $out_dir tcase_rerun.gds] tcase_rerun]] fingers
} -result 2
