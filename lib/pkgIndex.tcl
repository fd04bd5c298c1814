package ifneeded spiral 1.0 [list source [file join $dir spiral.tcl]]
package ifneeded textfile 1.0 [list source [file join $dir textfile.tcl]]
