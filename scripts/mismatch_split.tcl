set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require textfile
package require mismatch

set usage "usage: tclsh scripts/mismatch_split.tcl -deck DECK -dut NETLIST \[-dut NETLIST\]... -groups FILE\
-current VECTOR -dir RUNDIR -out FILE (-process tt|ss|ff -res typ|wcs|bcs -temp T -vdd V)\
\[-step V\] \[-models DIR\]"
set name_pattern {^[A-Za-z_][A-Za-z0-9_]*$}
set path_pattern {^[A-Za-z0-9_]+(\.[A-Za-z0-9_]+)*$}
set mos_kinds {sg13_lv_nmos nmos sg13_lv_pmos pmos}
set mos_parameters {w l ng m mm_ok as ad ps pd trise z1 z2 wmin rfmode pre_layout}

# Kit devices whose mismatch moves a DC current but is not modelled here
set uncovered {sg13_hv_nmos sg13_hv_pmos rsil rhigh npn13g2 npn13g2_5t npn13g2l npn13g2l_5t
    npn13g2v npn13g2v_5t}

proc refuse {message} {
    puts stderr "mismatch_split: $message"
    exit 2
}

proc fail {message} {
    puts stderr "mismatch_split: $message"
    exit 1
}

proc checked {script} {
    if {[catch {uplevel 1 $script} result options]} {
        if {[dict get $options -errorcode] eq {MISMATCH REFUSED}} {
            refuse $result
        }
        return -options $options $result
    }
    return $result
}

# NETLIST TEXT
# Words of a logical line. Blanks around '=' are dropped, so that
# 'w = 1u' reads as one word, and quotes and braces keep their blanks.
proc words {text where} {
    regsub -all {\s*=\s*} $text = text
    set result {}
    set word ""
    set depth 0
    set quoted 0
    foreach char [split $text ""] {
        if {$quoted} {
            append word $char
            if {$char eq "'"} {
                set quoted 0
            }
            continue
        }
        switch -- $char {
            ' {set quoted 1}
            \{ {incr depth}
            \} {incr depth -1}
        }
        if {$depth < 0} {
            refuse "$where: a '\}' closes no '\{'"
        }
        if {$depth == 0 && [string is space $char]} {
            if {$word ne ""} {
                lappend result $word
                set word ""
            }
            continue
        }
        append word $char
    }
    if {$quoted || $depth} {
        refuse "$where: a quote or a brace is left open"
    }
    if {$word ne ""} {
        lappend result $word
    }
    return $result
}

# Logical lines of a netlist, each {first last words}. A deck's first line
# is its title.
proc logical_lines {text path skip} {
    set entries [checked {mismatch::joined_lines $text $skip $path}]
    lmap entry $entries {
        lassign $entry first last text
        list $first $last [words $text "$path line $first"]
    }
}

# An include path as ngspice would find it from a run folder: beside the
# file that names it, else in the project
proc include_path {name from where} {
    global root
    set name [string trim $name {"'}]
    if {[file pathtype $name] ne "relative"} {
        if {![file isfile $name]} {
            refuse "$where: no such file $name"
        }
        return [file normalize $name]
    }
    foreach folder [list [file dirname $from] $root] {
        if {[file isfile [file join $folder $name]]} {
            return [file normalize [file join $folder $name]]
        }
    }
    refuse "$where: no such file $name beside [file tail $from] or in the project"
}

# Records the subckts and top-level elements of one netlist. A source is
# deck, dut or include, and only a dut's subckts may be changed.
proc read_netlist {path source} {
    global subckts tops files globals includes
    if {[dict exists $files $path]} {
        return
    }
    set what [expr {$source eq "deck" ? "deck" : ($source eq "dut" ? "DUT netlist" : "included netlist")}]
    set text [textfile::read $path $what refuse]
    set skip [expr {$source eq "deck"}]
    set entries [logical_lines $text $path $skip]
    dict set files $path [dict create source $source text $text entries $entries]
    set current ""
    set index -1
    foreach entry $entries {
        incr index
        lassign $entry first last tokens
        set where "$path line $first"
        set keyword [string tolower [lindex $tokens 0]]
        if {[string index $keyword 0] ne "."} {
            if {$current eq ""} {
                lappend tops [list $path $index]
            } else {
                set elements [dict get $subckts $current elements]
                lappend elements $index
                dict set subckts $current elements $elements
            }
            continue
        }
        switch -- $keyword {
            .subckt {
                if {$current ne ""} {
                    refuse "$where: a .subckt inside the .subckt $current"
                }
                set name [string tolower [lindex $tokens 1]]
                if {$name eq ""} {
                    refuse "$where: a .subckt without a name"
                }
                if {[dict exists $subckts $name]} {
                    refuse "$where: subckt $name is also defined in [dict get $subckts $name file]"
                }
                set ports {}
                foreach token [lrange $tokens 2 end] {
                    if {[string match *=* $token] || [string tolower $token] eq "params:"} {
                        break
                    }
                    lappend ports [string tolower $token]
                }
                dict set subckts $name [dict create file $path source $source ports $ports elements {} line $first]
                set current $name
            }
            .ends {
                if {$current eq ""} {
                    refuse "$where: .ends without .subckt"
                }
                set current ""
            }
            .control {
                refuse "$where: the $what has its own .control block; the split writes the only one"
            }
            .end {
                if {$source eq "deck"} {
                    break
                }
            }
            .lib {
                if {$source eq "include"} {
                    continue
                }
                refuse "$where: '[join $tokens]': the runner loads the kit's models, so a $what has no .lib"
            }
            .include - .inc {
                set included [include_path [lindex $tokens 1] $path $where]
                dict set includes $path $first $included
                read_netlist $included include
            }
            .global {
                foreach node [lrange $tokens 1 end] {
                    lappend globals [string tolower $node]
                }
            }
            .param {
                if {$source eq "deck" && [regexp -nocase {(^|\s)vdd=} [join [lrange $tokens 1 end]]]} {
                    refuse "$where: the deck sets vdd, which the runner sets"
                }
            }
        }
    }
    if {$current ne ""} {
        refuse "$path ends inside the .subckt $current, with no .ends"
    }
}

proc entry {path index} {
    global files
    lindex [dict get $files $path entries] $index
}

# An instance line as {name nodes model parameters}
proc instance {path index} {
    lassign [entry $path $index] first - tokens
    set name [string tolower [lindex $tokens 0]]
    set nodes {}
    set parameters [dict create]
    set model ""
    set reading 1
    foreach token [lrange $tokens 1 end] {
        if {[string tolower $token] eq "params:"} {
            set reading 0
            continue
        }
        if {[regexp {^([^=]+)=(.*)$} $token -> key value]} {
            set reading 0
            set key [string tolower $key]
            if {[dict exists $parameters $key]} {
                refuse "$path line $first: $name sets $key twice"
            }
            dict set parameters $key $value
            continue
        }
        if {!$reading} {
            refuse "$path line $first: '$token' of $name stands among its parameters"
        }
        lappend nodes $token
    }
    if {[llength $nodes] < 2} {
        refuse "$path line $first: $name names no nodes and subckt"
    }
    set model [string tolower [lindex $nodes end]]
    list $name [lrange $nodes 0 end-1] $model $parameters
}

proc is_instance {path index} {
    string equal -nocase [string index [lindex [entry $path $index] 2 0] 0] x
}

proc numeric {parameters key where {default ""}} {
    if {![dict exists $parameters $key]} {
        if {$default ne ""} {
            return $default
        }
        refuse "$where has no $key"
    }
    set value [mismatch::number [dict get $parameters $key]]
    if {$value eq "" || $value < 0 || ($value == 0 && $key ne "b")} {
        refuse "$where: $key='[dict get $parameters $key]' is not a plain number in range"
    }
    return $value
}

# RESISTOR CHAINS
# A unit holds only rppd instances, and a chain holds only rppd
# instances and units.
proc holds_only {name allowed} {
    global subckts
    if {![dict exists $subckts $name]} {
        return 0
    }
    set subckt [dict get $subckts $name]
    set elements [dict get $subckt elements]
    if {[llength $elements] == 0} {
        return 0
    }
    foreach index $elements {
        set path [dict get $subckt file]
        if {![is_instance $path $index]} {
            return 0
        }
        set model [lindex [instance $path $index] 2]
        if {$model ne "rppd" && !($allowed eq "units" && [holds_only $model rppd])} {
            return 0
        }
    }
    return 1
}

proc is_chain {name} {
    holds_only $name units
}

# One rppd instance as a network element
proc rppd_element {parameters nodes where} {
    global rppd_kit temperature
    dict for {key value} $parameters {
        if {$key ni {w l b m}} {
            refuse "$where sets $key, which the split does not model for rppd"
        }
    }
    if {[llength $nodes] != 3} {
        refuse "$where: rppd has 3 nodes, not [llength $nodes]"
    }
    set w [numeric $parameters w $where]
    set l [numeric $parameters l $where]
    set b [numeric $parameters b $where 0]
    set m [numeric $parameters m $where 1]
    if {$b != floor($b)} {
        refuse "$where: b='[dict get $parameters b]' is not a whole number"
    }
    set unit [checked {mismatch::rppd_unit $rppd_kit $w $l $b $m $temperature}]
    lassign $nodes plus minus
    list $plus $minus [dict get $unit ohm] [dict get $unit sigma]
}

# The network of a chain instance, its two outer port positions and its
# resistance and relative sigma
proc chain_network {model parameters nodes where} {
    global subckts
    if {$model eq "rppd"} {
        set element [rppd_element $parameters [string tolower $nodes] $where]
        set result [checked {mismatch::network [list $element] [lindex $element 0] [lindex $element 1]}]
        return [dict merge $result [dict create outer {0 1} units 1]]
    }
    if {[dict size $parameters]} {
        refuse "$where: the chain instance carries parameters, which the split does not model"
    }
    set chain [dict get $subckts $model]
    set ports [dict get $chain ports]
    if {[llength $nodes] != [llength $ports]} {
        refuse "$where: $model has [llength $ports] ports, not [llength $nodes]"
    }
    set file [dict get $chain file]
    set elements {}
    foreach index [dict get $chain elements] {
        lassign [instance $file $index] name inner kind inner_parameters
        set inner [string tolower $inner]
        set place "$file line [lindex [entry $file $index] 0]"
        if {$kind eq "rppd"} {
            lappend elements [rppd_element $inner_parameters $inner $place]
            continue
        }
        if {[dict size $inner_parameters]} {
            refuse "$place: the unit instance $name carries parameters, which the split does not model"
        }
        set unit [dict get $subckts $kind]
        set unit_ports [dict get $unit ports]
        if {[llength $inner] != [llength $unit_ports]} {
            refuse "$place: $kind has [llength $unit_ports] ports, not [llength $inner]"
        }
        set unit_file [dict get $unit file]
        foreach unit_index [dict get $unit elements] {
            lassign [instance $unit_file $unit_index] - body_nodes - body_parameters
            set mapped {}
            foreach node [string tolower $body_nodes] {
                set position [lsearch -exact $unit_ports $node]
                lappend mapped [expr {$position >= 0 ? [lindex $inner $position] : "$name.$node"}]
            }
            lappend elements [rppd_element $body_parameters $mapped \
                "$unit_file line [lindex [entry $unit_file $unit_index] 0]"]
        }
    }
    set outer {}
    foreach port $ports {
        foreach element $elements {
            if {$port in [lrange $element 0 1]} {
                lappend outer [lsearch -exact $ports $port]
                break
            }
        }
    }
    if {[llength $outer] != 2} {
        refuse "$where: chain $model reaches [llength $outer] of its ports through rppd terminals, not 2"
    }
    set plus [lindex $ports [lindex $outer 0]]
    set minus [lindex $ports [lindex $outer 1]]
    set result [checked {mismatch::network $elements $plus $minus}]
    dict merge $result [dict create outer $outer units [llength $elements]]
}

# WALKING THE HIERARCHY
proc node_name {node path ports} {
    global globals
    set node [string tolower $node]
    if {$node eq "0" || $node in $globals} {
        return $node
    }
    if {[dict exists $ports $node]} {
        return [dict get $ports $node]
    }
    if {$path eq ""} {
        return $node
    }
    return "$path.$node"
}

proc walk {file indices path ports holder trail} {
    global subckts devices uses mos_kinds mos_parameters uncovered
    foreach index $indices {
        if {![is_instance $file $index]} {
            continue
        }
        lassign [instance $file $index] name nodes model parameters
        set full [expr {$path eq "" ? $name : "$path.$name"}]
        set where "$file line [lindex [entry $file $index] 0] ($full)"
        set kind ""
        if {[dict exists $mos_kinds $model]} {
            set kind [dict get $mos_kinds $model]
        } elseif {$model eq "rppd" || [is_chain $model]} {
            set kind rppd
        }
        if {$kind ne ""} {
            if {$holder eq ""} {
                refuse "$where sits outside any subckt; the split changes only subckts of -dut netlists"
            }
            if {[dict get $subckts $holder source] ne "dut"} {
                refuse "$where sits in subckt $holder of [dict get $subckts $holder file], which is no -dut netlist"
            }
            set device [dict create path $full kind $kind holder $holder file $file index $index \
                name $name nodes $nodes model $model where $where]
            if {$kind eq "rppd"} {
                set network [chain_network $model $parameters $nodes $where]
                set outer [lmap position [dict get $network outer] {
                    node_name [lindex $nodes $position] $path $ports
                }]
                dict set device split [lindex [dict get $network outer] 0]
                dict set device ends $outer
                dict set device ohm [dict get $network ohm]
                dict set device sigma [dict get $network sigma]
                dict set device units [dict get $network units]
            } else {
                if {[llength $nodes] != 4} {
                    refuse "$where: $model has 4 nodes, not [llength $nodes]"
                }
                dict for {key value} $parameters {
                    if {$key ni $mos_parameters} {
                        refuse "$where: $model has no parameter $key"
                    }
                }
                if {[dict exists $parameters mm_ok] && [mismatch::number [dict get $parameters mm_ok]] != 1} {
                    refuse "$where: mm_ok=[dict get $parameters mm_ok] turns the mismatch draw off"
                }
                dict set device split 1
                dict set device w [numeric $parameters w $where]
                dict set device l [numeric $parameters l $where]
                dict set device m [numeric $parameters m $where 1]
            }
            lappend devices $device
            continue
        }
        if {$model in $uncovered} {
            refuse "$where: $model has a kit mismatch model that the split does not cover"
        }
        if {![dict exists $subckts $model]} {
            continue
        }
        if {$model in $trail} {
            refuse "$where: subckt $model instantiates itself"
        }
        set subckt [dict get $subckts $model]
        set inner_ports [dict get $subckt ports]
        if {[llength $nodes] != [llength $inner_ports]} {
            refuse "$where: $model has [llength $inner_ports] ports, not [llength $nodes]"
        }
        set map [dict create]
        foreach port $inner_ports node $nodes {
            dict set map $port [node_name $node $path $ports]
        }
        dict incr uses $model
        walk [dict get $subckt file] [dict get $subckt elements] $full $map $model [concat $trail $model]
    }
}

# A netlist's lines with the changed instances and their sources, and
# with every include made absolute
proc rewrite {path} {
    global files changes includes
    set lines [split [string trimright [dict get $files $path text] \n] \n]
    set result {}
    set number 0
    set skip_to 0
    foreach line $lines {
        incr number
        if {$number <= $skip_to} {
            continue
        }
        if {[dict exists $changes $path $number]} {
            lassign [dict get $changes $path $number] last instance source
            lappend result $instance $source
            set skip_to $last
            continue
        }
        if {[dict exists $includes $path $number]} {
            regexp -nocase {^\s*(\.inc\w*)} $line -> card
            set line "$card \"[dict get $includes $path $number]\""
        }
        lappend result $line
    }
    return $result
}

# OPTIONS
set options [dict create]
set dut_paths {}
for {set index 0} {$index < [llength $argv]} {incr index} {
    set option [lindex $argv $index]
    if {$option ni {-deck -dut -groups -current -dir -out -process -res -temp -vdd -step -models}} {
        refuse "unknown option '$option'\n$usage"
    }
    if {$index + 1 >= [llength $argv]} {
        refuse "option $option needs a value"
    }
    set value [lindex $argv [incr index]]
    set key [string range $option 1 end]
    if {$key eq "dut"} {
        set path [file normalize $value]
        if {$path in $dut_paths} {
            refuse "-dut $value is given twice"
        }
        lappend dut_paths $path
        continue
    }
    if {[dict exists $options $key]} {
        refuse "option $option is given twice"
    }
    dict set options $key $value
}
foreach key {deck groups current dir out process res temp vdd} {
    if {![dict exists $options $key]} {
        refuse "missing option -$key\n$usage"
    }
}
if {[llength $dut_paths] == 0} {
    refuse "missing option -dut\n$usage"
}
dict with options {}

if {$process ni {tt ss ff}} {
    refuse "-process '$process' is not one of tt, ss, ff"
}
if {$res ni {typ wcs bcs}} {
    refuse "-res '$res' is not one of typ, wcs, bcs"
}
foreach {key low high range} {vdd 0 2 {above 0 V, up to 2 V} temp -55 150 {-55 C to 150 C}} {
    set value [set $key]
    if {![textfile::is_number $value]} {
        refuse "-$key '$value' is not a plain number"
    }
    if {$value < $low || $value > $high || ($key eq "vdd" && $value == 0)} {
        refuse "-$key $value is out of range ($range)"
    }
}
set temperature [expr {double($temp)}]

# A step beyond 0.1 V leaves the small-signal range of any gate.
if {![info exists step]} {
    set step 1e-3
}
if {![textfile::is_number $step] || $step <= 0 || $step > 0.1} {
    refuse "-step '$step' is not a number above 0 V and up to 0.1 V"
}
set step [expr {double($step)}]

if {![regexp {^[-+@A-Za-z0-9_.#\[\]()]+$} $current]} {
    refuse "-current '$current' is not an ngspice vector name"
}
if {[mismatch::number $current] ne ""} {
    refuse "-current '$current' is a number, not a vector of the circuit"
}

# KIT
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
if {![info exists env(PDK)]} {
    set env(PDK) ihp-sg13g2
}
if {$env(PDK) ne "ihp-sg13g2"} {
    refuse "PDK is '$env(PDK)', but the split reads the mismatch model of ihp-sg13g2"
}
if {![info exists models]} {
    set models [file join $env(PDK_ROOT) $env(PDK) libs.tech ngspice models]
}
if {![file isdirectory $models]} {
    refuse "no model folder at $models"
}
set mos_kit [checked {mismatch::read_mos_kit $models}]
set rppd_kit [checked {mismatch::read_rppd_kit $models $res}]

set bench [file join $root scripts bench.tcl]
foreach tool {tclsh stdbuf ngspice} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on PATH"
    }
}
if {![file readable $bench]} {
    fail "no runner at $bench"
}

# NETLISTS
set subckts [dict create]
set tops {}
set files [dict create]
set globals {}
set includes [dict create]
set deck_path [file normalize $deck]
read_netlist $deck_path deck
set names {}
foreach path $dut_paths {
    set name [file tail $path]
    if {$name in $names} {
        refuse "two DUT netlists are named $name; the run folder holds one copy of each"
    }
    lappend names $name
    if {[dict exists $files $path] && [dict get $files $path source] ne "dut"} {
        refuse "-dut $path is also included by the deck or another netlist"
    }
    read_netlist $path dut
}
set title [string trim [lindex [split [dict get $files $deck_path text] \n] 0]]
if {$title eq "" || [string match .* $title]} {
    refuse "$deck_path: the first line is not a title"
}

# HIERARCHY
set devices {}
set uses [dict create]
foreach top $tops {
    lassign $top file index
    walk $file [list $index] "" [dict create] "" {}
}
if {[llength $devices] == 0} {
    refuse "the deck reaches no sg13_lv_nmos, sg13_lv_pmos or rppd chain in a -dut netlist"
}
foreach device $devices {
    set holder [dict get $device holder]
    set count [dict get $uses $holder]
    if {$count != 1} {
        refuse "subckt $holder holds [dict get $device path] and is instantiated $count times;\
            each source needs a subckt of its own"
    }
}

# GROUPS
set groups_path [file normalize $groups]
set group_text [textfile::read $groups_path "groups file" refuse]
set group_of [dict create]
set group_names {}
set number 0
foreach line [split $group_text \n] {
    incr number
    set where "$groups_path line $number"
    if {[regexp {^\s*(#.*)?$} $line]} {
        continue
    }
    if {[catch {llength $line} count] || $count != 3 || [lindex $line 0] ne "group"} {
        refuse "$where: '[string trim $line]' is not 'group NAME {path path ...}'"
    }
    lassign $line - name paths
    if {![regexp $name_pattern $name]} {
        refuse "$where: group name '$name' is not a plain identifier"
    }
    if {$name in $group_names} {
        refuse "$where: group $name is given twice"
    }
    lappend group_names $name
    if {[catch {llength $paths} count] || $count == 0} {
        refuse "$where: group $name lists no paths"
    }
    foreach path $paths {
        if {![regexp $path_pattern $path]} {
            refuse "$where: '$path' is not a dotted instance path"
        }
        set path [string tolower $path]
        if {[dict exists $group_of $path]} {
            refuse "$where: $path is in group [dict get $group_of $path] and in group $name"
        }
        dict set group_of $path $name
    }
}
if {[llength $group_names] == 0} {
    refuse "$groups_path holds no group"
}
set found {}
foreach device $devices {
    lappend found [dict get $device path]
}
dict for {path name} $group_of {
    if {$path ni $found} {
        refuse "$groups_path: $path in group $name names no MOS device or rppd chain under the deck"
    }
}
foreach path $found {
    if {![dict exists $group_of $path]} {
        refuse "$groups_path: $path is in no group"
    }
}

# SOURCES
# Each source sits beside its device in the device's own subckt, so the
# new node and the source name must be free there.
set changes [dict create]
set number 0
foreach device $devices {
    incr number
    dict with device {}
    set subckt [dict get $subckts $holder]
    set taken [dict get $subckt ports]
    foreach element [dict get $subckt elements] {
        lassign [entry $file $element] - - tokens
        lappend taken [string tolower [lindex $tokens 0]]
        foreach token [lrange $tokens 1 end] {
            lappend taken [string tolower $token]
        }
    }
    set node [lindex $nodes $split]
    set moved "${node}_mm_$name"
    set source "vmm_$name"
    foreach new [list $moved $source] {
        if {[string tolower $new] in $taken} {
            refuse "$where: $new is already used in subckt $holder"
        }
    }
    lassign [entry $file $index] first last tokens
    set position [expr {$split + 1}]
    set tokens [lreplace $tokens $position $position $moved]
    dict set changes $file $first [list $last [join $tokens] "$source $moved $node 0"]
    set parent [join [lrange [split $path .] 0 end-1] .]
    lset devices [expr {$number - 1}] [dict merge $device [dict create \
        number $number group [dict get $group_of $path] source "@v.$parent.$source\[dc\]"]]
}

# RUN FOLDER
# A table left by an earlier run must not pass for this one's.
set run_dir [file normalize $dir]
set out_path [file normalize $out]
if {[catch {file mkdir $run_dir} message]} {
    fail "cannot make the run folder: $message"
}
file delete -force $out_path

set copies {}
foreach path $dut_paths {
    set copy [file join $run_dir [file tail $path]]
    set channel [open $copy w]
    puts $channel [join [rewrite $path] \n]
    close $channel
    lappend copies $copy
}

# CONTROL DECK
set step_text [format %.6g $step]
set span_mv [format %.6g [expr {2 * $step * 1000}]]
set lines [list "Mismatch sensitivity of $current"]
foreach line [lrange [rewrite $deck_path] 1 end] {
    if {[regexp -nocase {^\s*\.end\s*$} $line]} {
        break
    }
    lappend lines $line
}
lappend lines "" \
    "* The first Newton step of an op starts from the devices' initial guess, where" \
    "* an island such as a gate filter behind off transistors is tied to ground by" \
    "* the rshunt option alone, far below the solver's pivot tolerance, and an op" \
    "* after an alter can fail there as a singular matrix. Gmin stepping from the" \
    "* start keeps every node tied." \
    ".option noopiter" \
    .control op \
    "let base_current = $current" \
    "echo base_current = \$&base_current" \
    "set base = \$&base_current"
set expected base_current
foreach device $devices {
    dict with device {}
    lappend lines "* $path"
    if {$kind eq "rppd"} {
        set terms [lmap node $ends {expr {$node eq "0" ? 0 : "v($node)"}}]
        lappend lines "let voltage = [lindex $terms 0] - [lindex $terms 1]" \
            "echo voltage_$number = \$&voltage"
        lappend expected voltage_$number
    } else {
        set vector "@n.$path.n$model"
        lappend lines "let gm_id = $vector\[gm\] / abs($vector\[ids\])" \
            "echo gm_id_$number = \$&gm_id"
        lappend expected gm_id_$number
    }
}

# Both steps of a source are taken against the one baseline, and the rise
# is kept as a variable because the op after it opens a new plot.
foreach device $devices {
    dict with device {}
    set change "(($current) - (\$base)) / (\$base) * 100"
    lappend lines "* $path" \
        "alter $source = $step_text" op \
        "let rise = $change" \
        "set rise = \$&rise" \
        "alter $source = -$step_text" op \
        "let sensitivity = ((\$rise) - $change) / $span_mv" \
        "echo sensitivity_$number = \$&sensitivity" \
        "alter $source = 0"
    lappend expected sensitivity_$number
}
lappend lines .endc .end
set deck_copy [file join $run_dir split.sp]
set channel [open $deck_copy w]
puts $channel [join $lines \n]
close $channel

# SIMULATION
set command [list tclsh $bench -deck $deck_copy]
foreach copy $copies {
    lappend command -dut $copy
}
lappend command -dir $run_dir -process $process -res $res -cap $res -temp $temp -vdd $vdd \
    -expect [join $expected ,]
if {[catch {exec {*}$command < /dev/null 2>@1} output]} {
    regsub {\s*child process exited abnormally$} $output {} output
    fail "the simulation failed:\n[string trim $output]"
}

# FIGURES
set figures [dict create]
foreach line [split $output \n] {
    if {[regexp {^([A-Za-z_][A-Za-z0-9_]*) = (.*)$} $line -> name value]} {
        dict set figures $name $value
    }
}
foreach name $expected {
    if {![dict exists $figures $name]} {
        fail "figure $name is missing from [file join $run_dir run.log]"
    }
    if {![textfile::is_number [dict get $figures $name]]} {
        fail "figure $name is '[dict get $figures $name]', not a number"
    }
}
if {[dict get $figures base_current] == 0} {
    fail "$current is zero at the operating point, so no relative change exists"
}

# A relative change below 1e-12 over a step is rounding, not a response.
set moved 0
foreach device $devices {
    if {abs([dict get $figures sensitivity_[dict get $device number]]) * $step * 1000 / 100 > 1e-12} {
        set moved 1
    }
}
if {!$moved} {
    fail "$current moves with none of the sources, so it is no current of the circuit"
}

# SIGMA
set ranked {}
foreach device $devices {
    dict with device {}
    set sensitivity [dict get $figures sensitivity_$number]
    if {$kind eq "rppd"} {
        set voltage [dict get $figures voltage_$number]
        set sigma_mv [expr {$sigma * abs($voltage) * 1000}]
        set fields [list voltage_mv [expr {$voltage * 1000}] resistance_sigma_pct [expr {$sigma * 100}]]
    } else {
        set gm_id [dict get $figures gm_id_$number]
        set sigma_mv [checked {mismatch::mos_sigma_mv [dict get $mos_kit $kind] $w $l $m $gm_id}]
        set fields [list gm_id $gm_id]
    }
    set contribution [expr {abs($sensitivity) * $sigma_mv}]
    lset devices [expr {$number - 1}] [dict merge $device [dict create contribution $contribution \
        fields [concat [list sens_pct_per_mv $sensitivity] $fields [list sigma_mv $sigma_mv contrib_pct $contribution]]]]
    lappend ranked [dict create path $path group $group contribution $contribution]
}
set summary [checked {mismatch::rank $ranked}]

# TABLE
proc figure {value} {
    format %.4g $value
}

set table {}
foreach group [dict get $summary groups] {
    set members {}
    foreach device $devices {
        if {[dict get $device group] eq [dict get $group name]} {
            lappend members $device
        }
    }
    set members [lsort -command [list mismatch::descending contribution path] $members]
    foreach device $members {
        set line "device path=[dict get $device path] group=[dict get $device group] kind=[dict get $device kind]"
        foreach {key value} [dict get $device fields] {
            append line " $key=[figure $value]"
        }
        lappend table $line
    }
    lappend table "group name=[dict get $group name] sigma_pct=[figure [dict get $group sigma]]\
        largest=[dict get $group largest]"
}
lappend table "total sigma_pct=[figure [dict get $summary total]] largest_group=[dict get $summary largest_group]"

file mkdir [file dirname $out_path]
set channel [open $out_path.part w]
puts $channel [join $table \n]
close $channel
file rename -force $out_path.part $out_path
puts [join $table \n]
