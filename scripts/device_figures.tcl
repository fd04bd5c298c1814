set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require devicetable

# ID of a 240 um sg13_lv_nmos at VGS = VDS = 0.6 V, and VGS at 25 uA/um
# (6 mA through 240 um) with VSB of 0 V and 0.5 V, at every corner.
if {[llength $argv] > 1} {
    puts stderr "usage: tclsh scripts/device_figures.tcl \[TABLE\]"
    exit 2
}
set path [file join $root data sg13_lv_nmos.tcl]
if {[llength $argv]} {
    set path [lindex $argv 0]
}
if {[catch {devicetable::read $path} table]} {
    puts stderr "device_figures: $table"
    exit 2
}

puts [format "%-12s %-8s %-10s %-10s %s" corner id_ma vgs_vsb0 vgs_vsb05 shift_mv]
foreach corner [dict keys [dict get $table corners]] {
    set id [expr {0.24 * [devicetable::value $table $corner id_w 0.6 0.6 0]}]
    set low [devicetable::vgs_for $table $corner id_w 25 0.6 0]
    set high [devicetable::vgs_for $table $corner id_w 25 0.6 0.5]
    puts [string trimright [format "%-12s %-8.2f %-10.3f %-10.3f %.0f" $corner $id $low $high [expr {1000 * ($high - $low)}]]]
}
