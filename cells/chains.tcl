#!/usr/bin/env tclsh
# Types out the rppd chains of cells/bias.spice below its marker line.

set chains {
    r1_chain   {1 40}
    r2_chain   {1 100}
    rref_chain {1 33}
    rsense_chain {1 20}
    rf_chain   {1 20}
}
set marker "* RPPD CHAINS, written by cells/chains.tcl from here on"

proc chain_text {name strings each} {
    set lines [list ".subckt $name plus minus sub"]
    set unit 0
    for {set string 0} {$string < $strings} {incr string} {
        set nodes [list plus]
        for {set i 1} {$i < $each} {incr i} {
            lappend nodes [expr {$strings > 1 ? "s${string}n$i" : "n$i"}]
        }
        lappend nodes minus
        for {set i 0} {$i < $each} {incr i} {
            incr unit
            lappend lines "x$unit [lindex $nodes $i] [lindex $nodes [expr {$i + 1}]] sub rppd_unit"
        }
    }
    lappend lines ".ends $name"
    return [join $lines \n]
}

# A study may write a variant elsewhere, with other series counts.
set path [file join [file dirname [info script]] bias.spice]
set out_path $path
if {[llength $argv] > 0} {
    set out_path [lindex $argv 0]
    if {[string match *=* $out_path]} {
        puts stderr "chains: the first argument is the output path, not '$out_path'"
        exit 2
    }
    set given {}
    foreach setting [lrange $argv 1 end] {
        if {![regexp {^(r1_chain|r2_chain|rref_chain)=([1-9][0-9]*)$} $setting -> name count]} {
            puts stderr "chains: '$setting' is not r1_chain, r2_chain or rref_chain=COUNT"
            exit 2
        }
        if {$name in $given} {
            puts stderr "chains: $name is given twice"
            exit 2
        }
        lappend given $name
        dict set chains $name [list 1 $count]
    }
}
set channel [open $path r]
set text [read $channel]
close $channel
set at [string first $marker $text]
if {$at < 0} {
    puts stderr "chains: no marker line in $path"
    exit 2
}

set parts [list [string range $text 0 [expr {$at + [string length $marker] - 1}]]]
lappend parts ".subckt rppd_unit plus minus sub\nxbody plus minus sub rppd w=1u l=2u b=0\n.ends rppd_unit"
dict for {name shape} $chains {
    lappend parts [chain_text $name {*}$shape]
}
set temporary $out_path.new
set channel [open $temporary w]
puts -nonewline $channel [join $parts \n\n]
puts $channel ""
close $channel
file rename -force $temporary $out_path
