# Run as: magic -dnull -noconsole -rcfile <kit magicrc> scripts/leaf_gds.tcl LEAF OUT
# Writes the leaf leaves/LEAF.mag as the GDS file OUT.

set script_index [lsearch -glob $argv *leaf_gds.tcl]
set arguments [lrange $argv [expr {$script_index + 1}] end]
if {$script_index < 0 || [llength $arguments] != 2} {
    puts stderr "leaf_gds: usage: magic -dnull -noconsole -rcfile <kit magicrc> scripts/leaf_gds.tcl LEAF OUT"
    exit 2
}
lassign $arguments leaf out
set root [file dirname [file dirname [file normalize [info script]]]]
set out [file normalize $out]
if {![file isfile [file join $root leaves $leaf.mag]]} {
    puts stderr "leaf_gds: there is no leaf leaves/$leaf.mag"
    exit 2
}
file mkdir [file dirname $out]
cd [file dirname $out]
addpath [file join $root leaves]
load $leaf
gds write $out
if {![file isfile $out]} {
    puts stderr "leaf_gds: Magic wrote no $out"
    exit 2
}
puts "leaf_gds: wrote $out"
quit -noprompt
