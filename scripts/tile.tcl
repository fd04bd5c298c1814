# Run as: magic -dnull -noconsole -rcfile <kit magicrc> scripts/tile.tcl SIZES [OUTDIR]

proc refuse {message} {
    puts stderr "tile: $message"
    exit 2
}

# ARGUMENTS
source [file join [file dirname [info script]] magic_arguments.tcl]
lassign [script_arguments tile.tcl {1 2} "SIZES \[OUTDIR\]"] sizes_file out_dir

# SIZES
if {![file isfile $sizes_file] || ![file readable $sizes_file]} {
    refuse "cannot read the sizes file $sizes_file"
}
set channel [open $sizes_file r]
set sizes [read $channel]
close $channel
if {[catch {dict size $sizes}]} {
    refuse "$sizes_file is not a Tcl dict"
}
foreach key {cell m1} {
    if {![dict exists $sizes $key]} {
        refuse "$sizes_file has no key $key"
    }
}
set cell [dict get $sizes cell]
if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $cell]} {
    refuse "$sizes_file: cell name '$cell' is not a plain identifier"
}
if {[catch {dict get [dict get $sizes m1] fingers} fingers]} {
    refuse "$sizes_file has no m1 fingers"
}
if {![regexp {^[1-9][0-9]*$} $fingers]} {
    refuse "$sizes_file: m1 fingers '$fingers' is not a positive integer"
}

set root [file normalize [file join [file dirname [info script]] ..]]
if {$out_dir eq ""} {
    set out_dir [file join $root build $cell]
}
set out_dir [file normalize $out_dir]

# DRAWING HELPERS (internal units of 5 nm)
proc place {leaf x y {orient ""}} {
    if {$orient eq ""} {
        getcell $leaf child 0 0 parent $x $y
    } else {
        getcell $leaf $orient child 0 0 parent $x $y
    }
}

proc rect {layer x0 y0 x1 y1} {
    box $x0 $y0 $x1 $y1
    paint $layer
}

proc pin {name layer x0 y0 x1 y1} {
    box $x0 $y0 $x1 $y1
    label $name FreeSans 0 0 0 0 c $layer
    port make
}

proc tile_array {root cell fingers out_dir} {
    file mkdir $out_dir
    cd $out_dir
    addpath [file join $root leaves]
    units internal
    snap internal

    # GEOMETRY
    set pitch 102                       ;# 0.51 um
    set last_column [expr {$fingers * $pitch}]
    set strap_x0 -30
    set strap_x1 [expr {$last_column + 30}]
    set source_strap {-900 170}         ;# 5.35 um of Metal2
    set drain_strap {220 1290}
    set dummy_left [expr {-2 * $pitch}]
    set dummy_right [expr {$last_column + $pitch}]
    set gate_x0 -330
    set gate_x1 -270
    set ring_width 100
    set ring_piece 400

    # Magic would load an earlier layout of the same name and draw over it.
    file delete -force $cell.mag $cell.gds
    load $cell -silent

    # FINGERS
    # Odd fingers are mirrored, so each inner contact column is shared by two
    # fingers and the columns alternate source and drain.
    for {set k 0} {$k < $fingers} {incr k} {
        if {$k % 2 == 0} {
            place nmos_finger [expr {$k * $pitch}] 0
        } else {
            place nmos_finger [expr {($k + 1) * $pitch}] 0 h
        }
    }

    # DUMMIES
    # Each dummy is its own Activ island at the minimum space, so that its
    # VSS diffusion never touches the array's source.
    place nmos_dummy $dummy_left 0
    place nmos_dummy [expr {$dummy_right + $pitch}] 0 h

    # STRAPS
    rect metal2 $strap_x0 [lindex $source_strap 0] $strap_x1 [lindex $source_strap 1]
    rect metal2 $strap_x0 [lindex $drain_strap 0] $strap_x1 [lindex $drain_strap 1]

    # GATE LEAD
    # The gate bar is widened to 1.3 um over the whole row, because the leaf's
    # narrow bar alone adds ohms of gate resistance along a long array.
    rect metal1 $gate_x0 440 $strap_x1 700
    rect via1 [expr {$gate_x0 + 5}] 446 [expr {$gate_x1 - 5}] 694
    rect metal2 $gate_x0 436 $gate_x1 704

    # GUARD RING
    set inner_x0 [expr {$gate_x0 - 150}]
    set inner_x1 [expr {$dummy_right + $pitch + 180}]
    set inner_y0 [expr {[lindex $source_strap 0] - 100}]
    set inner_y1 [expr {[lindex $drain_strap 1] + 100}]
    set across [expr {int(ceil(double($inner_x1 - $inner_x0) / $ring_piece))}]
    set up [expr {int(ceil(double($inner_y1 - $inner_y0) / $ring_piece))}]
    set inner_x0 [expr {$inner_x0 - ($across * $ring_piece - ($inner_x1 - $inner_x0)) / 2}]
    set inner_y0 [expr {$inner_y0 - ($up * $ring_piece - ($inner_y1 - $inner_y0)) / 2}]
    set inner_x1 [expr {$inner_x0 + $across * $ring_piece}]
    set inner_y1 [expr {$inner_y0 + $up * $ring_piece}]
    set outer_x0 [expr {$inner_x0 - $ring_width}]
    set outer_y0 [expr {$inner_y0 - $ring_width}]
    for {set i 0} {$i < $across} {incr i} {
        set x [expr {$inner_x0 + $i * $ring_piece}]
        place ptap_ring_side $x $outer_y0
        place ptap_ring_side $x $inner_y1
    }
    # Magic turns a cell by 90 degrees clockwise about its origin.
    for {set i 0} {$i < $up} {incr i} {
        set y [expr {$inner_y0 + ($i + 1) * $ring_piece}]
        place ptap_ring_side $outer_x0 $y 90
        place ptap_ring_side $inner_x1 $y 90
    }
    place ptap_ring_corner $outer_x0 $outer_y0
    place ptap_ring_corner $inner_x1 $outer_y0
    place ptap_ring_corner $outer_x0 $inner_y1
    place ptap_ring_corner $inner_x1 $inner_y1

    # DUMMY TIES
    rect metal1 [expr {$inner_x0 - 20}] -92 [expr {$dummy_left + 21}] -40
    rect metal1 [expr {$dummy_right + 81}] -92 [expr {$inner_x1 + 20}] -40

    # PORTS
    set drain_top [lindex $drain_strap 1]
    set source_bottom [lindex $source_strap 0]
    pin D metal2 $strap_x0 [expr {$drain_top - 100}] [expr {$strap_x0 + 100}] $drain_top
    pin G metal2 $gate_x0 436 $gate_x1 704
    pin S metal2 $strap_x0 $source_bottom [expr {$strap_x0 + 100}] [expr {$source_bottom + 100}]
    pin VSS metal1 $outer_x0 [expr {$outer_y0 + 20}] [expr {$outer_x0 + 100}] [expr {$outer_y0 + 80}]

    select top cell
    save $cell
    gds write $cell.gds
}

# A failed drawing leaves no layout behind, so make cannot take it as built.
if {[catch {tile_array $root $cell $fingers $out_dir} message]} {
    file delete -force [file join $out_dir $cell.mag] [file join $out_dir $cell.gds]
    refuse "drawing $cell failed: $message"
}
puts "tile: wrote $cell.mag and $cell.gds with $fingers fingers in $out_dir"
quit -noprompt
