# Run as: magic -dnull -noconsole -rcfile <kit magicrc> scripts/leaf_gds.tcl LEAF OUT
# Writes the leaf leaves/LEAF.mag as the GDS file OUT.

source [file join [file dirname [info script]] magic_arguments.tcl]
lassign [script_arguments leaf_gds.tcl 2 "LEAF OUT"] leaf out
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
