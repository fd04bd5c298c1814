# Run as: tclsh study/gain/smallsignal.tcl -design FILE [-corner NAME] [-devices table|probe] [-dir RUNDIR]
# Prints S11, S21 and S22 at the band's edges and centre from ngspice and from a
# small-signal equivalent built from the operating point, side by side.

set tool smallsignal
source [file join [file dirname [file normalize [info script]]] study.tcl]
package require devicetable
package require nodal

set options [textfile::options $argv [dict create -design "" -corner tt -devices table \
    -dir [file join $root build study gain smallsignal]] refuse]
if {[dict get $options -devices] ni {table probe}} {
    refuse "-devices '[dict get $options -devices]' is not table or probe"
}
if {[dict get $options -design] eq ""} {
    refuse "missing option -design"
}
if {[catch {
    gain::setup $root
    set design [gain::read_any_design [dict get $options -design] $gain::family]
    set devices [devicetable::read [file join $root data sg13_lv_nmos.tcl]]
} message]} {
    refuse $message
}
set corner_name [dict get $options -corner]
if {![dict exists $gain::corners $corner_name]} {
    refuse "corner '$corner_name' is not a corner of the specification"
}
set corner [dict get $gain::corners $corner_name]
lassign [dict get $gain::spec band_ghz] low_ghz high_ghz
set frequencies [list $low_ghz [expr {($low_ghz + $high_ghz) / 2.0}] $high_ghz]

# NGSPICE
# The deck is written here, so that the band comes from the specification.
set run_dir [file normalize [dict get $options -dir]]
file delete -force $run_dir
file mkdir $run_dir
set dut [gain::write_netlist $design $run_dir]
set lines [list "Operating point and S-parameters of the gain study's LNA at three frequencies" \
    "xdut RFIN RFOUT VDD VSS lna" ".include benches/feed.inc" \
    "vport1 RFIN 0 dc 0 ac 1 portnum 1 z0 50" "vport2 RFOUT 0 dc 0 ac 1 portnum 2 z0 50" ".control" "op"]
foreach {name expression} {
    vgs1_v {v(xdut.g1) - v(xdut.s1)} vds1_v {v(xdut.d1) - v(xdut.s1)} vs1_v {v(xdut.s1)}
    vgs2_v {v(xdut.g2) - v(xdut.s2)} vds2_v {v(xdut.d2) - v(xdut.s2)} vs2_v {v(xdut.s2)}
    id1_ma {@n.xdut.xm1.nsg13_lv_nmos[ids] * 1000}
} {
    lappend lines "let $name = $expression" "echo \"$name = \$&$name\""
}
lappend lines "sp lin 3 ${low_ghz}e9 ${high_ghz}e9"
foreach index {0 1 2} {
    foreach s {s_1_1 s_2_1 s_2_2} {
        set name [string map {_ {}} $s]_db_$index
        lappend lines "let $name = db($s\[$index\])" "echo \"$name = \$&$name\""
    }
}
lappend lines ".endc" ".end"
set deck [file join $run_dir point.sp]
set channel [open $deck w]
puts $channel [join $lines \n]
close $channel
set istack [biastable::stack_ma $gain::table [dict get $corner point] [dict get $design current_ma]]
set command [gain::bench_command $deck $dut $corner $istack {lfeed=0}]
set command [lmap word $command {string map [list @slot@ [file join $run_dir bench]] $word}]
if {[catch {exec {*}$command 2>@1} output]} {
    refuse "ngspice run failed: $output"
}
set names {vgs1_v vds1_v vs1_v vgs2_v vds2_v vs2_v id1_ma}
foreach index {0 1 2} {
    lappend names s11_db_$index s21_db_$index s22_db_$index
}
if {[catch {gain::parse_figures $output $names "the operating point run"} figures]} {
    refuse $figures
}

# EQUIVALENT
# Each transistor is gm, gds, Cgs, Cgd and Cdb at the bias that ngspice
# found, with the device's own current. They come from the corner's device
# table (20 fingers as one device, ng=20), or from an AC probe of the
# netlist's own instance (fingers as m=N of ng=1) at 1 GHz by the table's
# recipe, which tells the table's error from the network's.
proc table_values {fingers vgs vds vsb} {
    global devices corner_name
    set value [dict create]
    foreach quantity {id_w gm_id gds_id cgs_w cgd_w cdb_w} {
        dict set value $quantity [devicetable::value $devices $corner_name $quantity $vgs $vds $vsb]
    }
    set width [expr {$fingers * $gain::finger_um}]
    set id [expr {[dict get $value id_w] * $width * 1e-6}]
    dict create gm [expr {[dict get $value gm_id] * $id}] gds [expr {[dict get $value gds_id] * $id}] \
        cgs [expr {[dict get $value cgs_w] * $width * 1e-15}] cgd [expr {[dict get $value cgd_w] * $width * 1e-15}] \
        cdb [expr {[dict get $value cdb_w] * $width * 1e-15}]
}

proc probe_values {name fingers vgs vds vsb} {
    global run_dir corner devices
    set folder [file join $run_dir probe_$name]
    file mkdir $folder
    set dut [file join $folder probe.spice]
    set channel [open $dut w]
    puts $channel ".subckt probe d g b\nxm d g 0 b sg13_lv_nmos w=${gain::finger_um}u l=0.13u ng=1 m=$fingers\n.ends"
    close $channel
    set frequency [dict get $devices frequency_hz]
    set omega "(2 * pi * $frequency)"
    set deck [file join $folder probe.sp]
    set channel [open $deck w]
    puts $channel [join [list "* $name of the gain study's LNA at its operating point" "xdut d g b probe" \
        "vg g 0 dc $vgs ac 1" "vd d 0 dc $vds ac 0" "vb b 0 dc [expr {-$vsb}]" ".control" \
        "op" "let q = i(vd)" "echo \"id = \$&q\"" \
        "ac lin 1 $frequency $frequency" \
        "let q = imag(-i(vg)) / $omega" "echo \"cgg = \$&q\"" "let q = real(-i(vd))" "echo \"gm = \$&q\"" \
        "alter vg acmag = 0" "alter vd acmag = 1" "ac lin 1 $frequency $frequency" \
        "let q = -imag(-i(vg)) / $omega" "echo \"cgd = \$&q\"" "let q = real(-i(vd))" "echo \"gds = \$&q\"" \
        "let q = imag(-i(vd)) / $omega" "echo \"cdd = \$&q\"" ".endc" ".end"] \n]
    close $channel
    set command [gain::bench_command $deck $dut $corner 0]
    set command [lmap word $command {string map [list @slot@ [file join $folder bench]] $word}]
    if {[catch {exec {*}$command 2>@1} output]} {
        refuse "the probe of $name failed: $output"
    }
    if {[catch {gain::parse_figures $output {id cgg gm cgd gds cdd} "the probe of $name"} probe]} {
        refuse $probe
    }
    dict with probe {
        dict create gm $gm gds $gds cgs [expr {$cgg - $cgd}] cgd $cgd cdb [expr {$cdd - $cgd}]
    }
}

proc device {prefix drain gate source body fingers vgs vds vsb} {
    global options
    if {[dict get $options -devices] eq "table"} {
        set value [table_values $fingers $vgs $vds $vsb]
    } else {
        set value [probe_values $prefix $fingers $vgs $vds $vsb]
    }
    dict with value {
        list [list G ${prefix}gm $drain $source $gate $source $gm] [list R ${prefix}ds $drain $source [expr {1.0 / $gds}]] \
            [list C ${prefix}gs $gate $source $cgs] [list C ${prefix}gd $gate $drain $cgd] [list C ${prefix}db $drain $body $cdb]
    }
}

# A spiral is its catalogue L and corner R in series, with half of its oxide
# C at each end.
proc spiral {name plus minus} {
    global design corner
    set entry [dict get $gain::family [dict get $design $name]]
    set r_key [dict get {typ r_ohm wcs r_wcs_ohm bcs r_bcs_ohm} [dict get $corner res]]
    set half [expr {[dict get $entry c_ff] * 0.5e-15}]
    set elements [list [list L ${name}l $plus ${name}m [expr {([dict get $entry l_nh] + [dict get $entry lext_nh]) * 1e-9}]] \
        [list R ${name}r ${name}m $minus [dict get $entry $r_key]]]
    foreach node [list $plus $minus] end {a b} {
        if {$node ne "0"} {
            lappend elements [list C ${name}c$end $node 0 $half]
        }
    }
    return $elements
}

set temperature [dict get $corner temp]
set rsh [dict get $gain::spiral_tech rsh_rppd_[dict get $corner res]]
set resistor_factor [expr {$rsh / [dict get $gain::spiral_tech rsh_rppd_typ] \
    * (1 + 170e-6 * ($temperature - 27) + 0.4e-6 * ($temperature - 27) ** 2)}]
set capacitor_factor [dict get {typ 1.0 wcs 1.1 bcs 0.9} [dict get $corner cap]]
proc r {name plus minus ohms} {
    global resistor_factor
    list R $name $plus $minus [expr {$ohms * $resistor_factor}]
}
proc c {name plus minus pf} {
    global capacitor_factor
    list C $name $plus $minus [expr {$pf * 1e-12 * $capacitor_factor}]
}

set return_node [dict get {rfin RFIN cin gin gate g1} [dict get $design rfb_return]]
set body2 [expr {[dict get $design m2_body] eq "source" ? "s2" : "0"}]
set vsb2 [expr {$body2 eq "0" ? [dict get $figures vs2_v] : 0.0}]
set network [list \
    [c cin RFIN gin [dict get $design cin_pf]] \
    [r rfb $return_node fb [dict get $design rfb_ohm]] \
    [c cfb fb d1 [dict get $design cfb_pf]] \
    [r rg1 g1 0 $gain::gate_feed_ohm] \
    [c co s2 0 [dict get $design co_pf]] \
    [c c2 d1 g2a [dict get $design c2_pf]] \
    [r rg2 g2 vdd $gain::gate_feed_ohm] \
    [r rd2 d2l vdd [dict get $design rd2_ohm]] \
    [c cout d2 out [dict get $design cout_pf]] \
    [r rdec vdd dec [dict get $design rdec_ohm]] \
    [c cdec dec 0 [dict get $design cdec_pf]] \
    [list R rfeed vdd 0 0.1]]
if {[dict get $design rlg2_ohm] > 0} {
    lappend network [r rlg2 g2a g2 [dict get $design rlg2_ohm]]
}
foreach {name plus minus} {lg1 gin g1 ls1 s1 0 ld1 s2 d1 lg2 g2a g2 ld2 d2 d2l lout out RFOUT} {
    lappend network {*}[spiral $name $plus $minus]
}
dict with figures {
    lappend network {*}[device m1 d1 g1 s1 0 [dict get $design m1_fingers] $vgs1_v $vds1_v $vs1_v]
    lappend network {*}[device m2 d2 g2 s2 $body2 [dict get $design m2_fingers] $vgs2_v $vds2_v $vsb2]
}

# COMPARISON
puts "corner = $corner_name"
puts "devices = [dict get $options -devices]"
foreach name {vgs1_v vds1_v vgs2_v vds2_v id1_ma} {
    puts "$name = [dict get $figures $name]"
}
foreach f_ghz $frequencies index {0 1 2} {
    set s [nodal::sparameters $network [expr {$f_ghz * 1e9}] {RFIN RFOUT} 50.0]
    foreach {name row column} {s11 0 0 s21 1 0 s22 1 1} {
        set model [nodal::db [lindex $s $row $column]]
        set spice [dict get $figures ${name}_db_$index]
        puts [format "%s_%sghz: ngspice %.3f dB, equivalent %.3f dB, difference %.3f dB" \
            $name [format %g $f_ghz] $spice $model [expr {$model - $spice}]]
    }
}
