set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require textfile
set name_pattern {^[A-Za-z_][A-Za-z0-9_]*$}
set usage "usage: tclsh scripts/bench.tcl -deck DECK -dut NETLIST \[-dut NETLIST\]... -dir RUNDIR\
(-corner NAME | -process tt|ss|ff -vdd V -temp T -res typ|wcs|bcs -cap typ|wcs|bcs)\
\[-param name=value\]... \[-seed N\] \[-mismatch\] \[-expect name,name,...\] \[-limits LOCK\]"

proc refuse {message} {
    puts stderr "bench: $message"
    exit 2
}

proc fail {reasons log} {
    foreach reason $reasons {
        puts stderr "bench: $reason"
    }
    puts stderr "bench: see $log"
    exit 1
}

# Numbers are written as signoff writes them: integers bare, others in
# their shortest form with a two-digit exponent (1.26, 1e-07).
proc spice_number {text} {
    set value [expr {double($text)}]
    if {$value == 0} {
        return 0
    }
    if {$value == floor($value) && abs($value) < 1e15} {
        return [format %.0f $value]
    }
    regsub {e([-+])([0-9])$} $value {e\10\2} value
    return $value
}

# Blocks a truncated netlist leaves open
proc check_blocks {text path} {
    set open_subckt {}
    set control_line 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set word [string tolower [lindex [regexp -inline {^\s*(\S+)} $line] 1]]
        switch -- $word {
            .subckt {
                lappend open_subckt $number
            }
            .ends {
                if {[llength $open_subckt] == 0} {
                    refuse "$path: .ends without .subckt on line $number"
                }
                set open_subckt [lrange $open_subckt 0 end-1]
            }
            .control {
                if {$control_line} {
                    refuse "$path: a second .control on line $number before .endc"
                }
                set control_line $number
            }
            .endc {
                if {!$control_line} {
                    refuse "$path: .endc without .control on line $number"
                }
                set control_line 0
            }
        }
    }
    if {[llength $open_subckt]} {
        refuse "$path ends inside the .subckt of line [lindex $open_subckt end], with no .ends"
    }
    if {$control_line} {
        refuse "$path ends inside the .control of line $control_line, with no .endc"
    }
}

# CORNERS OF THE LOCK
# Only the [[corner]] tables are read, and each of them strictly.
proc lock_corners {path} {
    set text [textfile::read $path "lock file" refuse]
    set corners {}
    set current ""
    set number 0
    foreach line [concat [split $text \n] {{[end]}}] {
        incr number
        if {[regexp {^\s*\[} $line]} {
            if {$current ne ""} {
                lappend corners [finish_corner $current $path]
            }
            set current ""
            if {[regexp {^\s*\[\[corner\]\]\s*(#.*)?$} $line]} {
                set current [dict create line $number]
            }
            continue
        }
        if {$current eq "" || [regexp {^\s*(#.*)?$} $line]} {
            continue
        }
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_-]*)\s*=\s*(.*?)\s*$} $line -> key value]} {
            refuse "$path line $number: cannot read '[string trim $line]'"
        }
        if {$key ni {name process vdd temp res cap}} {
            refuse "$path line $number: unknown corner key $key"
        }
        if {[dict exists $current $key]} {
            refuse "$path line $number: corner key $key is given twice"
        }
        if {$key in {vdd temp}} {
            if {![regexp {^(\S+?)\s*(#.*)?$} $value -> value] || ![textfile::is_number $value]} {
                refuse "$path line $number: $key '$value' is not a number"
            }
        } elseif {![regexp {^"([^"\\]*)"\s*(#.*)?$} $value -> value]} {
            refuse "$path line $number: $key $value is not a string"
        }
        dict set current $key $value
    }
    set names {}
    foreach corner $corners {
        set name [dict get $corner name]
        if {$name in $names} {
            refuse "$path: corner $name is given twice"
        }
        lappend names $name
    }
    if {[llength $corners] == 0} {
        refuse "$path has no \[\[corner\]\]"
    }
    return $corners
}

proc finish_corner {corner path} {
    set line [dict get $corner line]
    if {![dict exists $corner name]} {
        refuse "$path: the \[\[corner\]\] of line $line has no name"
    }
    set name [dict get $corner name]
    foreach key {process vdd temp} {
        if {![dict exists $corner $key]} {
            refuse "$path: corner $name has no $key"
        }
    }
    foreach key {res cap} {
        if {![dict exists $corner $key]} {
            dict set corner $key typ
        }
    }
    return $corner
}

# OPTIONS
set options [dict create]
set params [dict create]
set dut_paths {}
for {set index 0} {$index < [llength $argv]} {incr index} {
    set option [lindex $argv $index]
    if {$option eq "-mismatch"} {
        if {[dict exists $options mismatch]} {
            refuse "option -mismatch is given twice"
        }
        dict set options mismatch 1
        continue
    }
    if {$option ni {-deck -dut -dir -corner -process -vdd -temp -res -cap -param -seed -expect -limits}} {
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
        dict set options dut $path
        continue
    }
    if {$key eq "param"} {
        if {![regexp {^([^=]*)=(.*)$} $value -> name number]} {
            refuse "-param '$value' is not name=value"
        }
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
            refuse "-param name '$name' is not a plain identifier"
        }
        if {[string tolower $name] in {vdd temp}} {
            refuse "-param $name is the corner's own; use -vdd or -temp"
        }
        if {[string tolower $name] in [string tolower [dict keys $params]]} {
            refuse "-param $name is given twice"
        }
        if {![textfile::is_number $number]} {
            refuse "-param $name value '$number' is not a plain number"
        }
        dict set params $name $number
        continue
    }
    if {[dict exists $options $key]} {
        refuse "option $option is given twice"
    }
    dict set options $key $value
}

foreach key {deck dut dir} {
    if {![dict exists $options $key]} {
        refuse "missing option -$key\n$usage"
    }
}

set explicit {process vdd temp res cap}
if {[dict exists $options corner]} {
    foreach key $explicit {
        if {[dict exists $options $key]} {
            refuse "-corner and -$key exclude each other"
        }
    }
} else {
    foreach key $explicit {
        if {![dict exists $options $key]} {
            refuse "missing option -$key (give -corner NAME, or all of -process -vdd -temp -res -cap)"
        }
    }
}

set mismatch [dict exists $options mismatch]
set seed 1
if {[dict exists $options seed]} {
    set seed [dict get $options seed]
    if {![regexp {^[1-9][0-9]*$} $seed] || $seed > 2147483647} {
        refuse "-seed '$seed' is not an integer from 1 to 2147483647"
    }
    if {!$mismatch} {
        refuse "-seed draws a mismatch sample, so it needs -mismatch"
    }
}

set expected {}
if {[dict exists $options expect]} {
    foreach name [split [dict get $options expect] ,] {
        if {![regexp $name_pattern $name]} {
            refuse "-expect name '$name' is not a plain identifier"
        }
        if {$name in $expected} {
            refuse "-expect names $name twice"
        }
        lappend expected $name
    }
}

# CORNER
if {[dict exists $options corner]} {
    set lock [file join $root signoff lna.limits.toml]
    if {[dict exists $options limits]} {
        set lock [dict get $options limits]
    }
    set name [dict get $options corner]
    set found ""
    foreach corner [lock_corners $lock] {
        if {[dict get $corner name] eq $name} {
            set found $corner
        }
    }
    if {$found eq ""} {
        refuse "corner '$name' is not in $lock"
    }
    set where "corner $name of $lock:"
} else {
    if {[dict exists $options limits]} {
        refuse "-limits is read only with -corner"
    }
    set found $options
    set where ""
}
set process [dict get $found process]
set vdd [dict get $found vdd]
set temp [dict get $found temp]
set res [dict get $found res]
set cap [dict get $found cap]
if {$process ni {tt ss ff}} {
    refuse [string trim "$where process '$process' is not one of tt, ss, ff"]
}
foreach part {res cap} {
    if {[set $part] ni {typ wcs bcs}} {
        refuse [string trim "$where $part '[set $part]' is not one of typ, wcs, bcs"]
    }
}
foreach {key low high range} {vdd 0 2 {above 0 V, up to 2 V} temp -55 150 {-55 C to 150 C}} {
    set value [set $key]
    set what [string trim "$where $key"]
    if {![textfile::is_number $value]} {
        refuse "$what '$value' is not a plain number"
    }
    if {$value < $low || $value > $high || ($key eq "vdd" && $value == 0)} {
        refuse "$what $value is out of range ($range)"
    }
}

# KIT AND TOOLS
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
if {![info exists env(PDK)]} {
    set env(PDK) ihp-sg13g2
}
if {$env(PDK) ne "ihp-sg13g2"} {
    refuse "PDK is '$env(PDK)', but the benches run on ihp-sg13g2"
}
set ngspice_dir [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
set models [file join $ngspice_dir models]
set kit_init [file join $ngspice_dir .spiceinit]
set sections [list \
    MOSlv mos_$process MOShv mos_$process RES res_$res CAP cap_$cap HBT hbt_typ \
    DIO dio_$process]
foreach {file section} $sections {
    if {![file readable [file join $models corner$file.lib]]} {
        refuse "the kit has no [file join $models corner$file.lib]"
    }
}
foreach path [list $kit_init [file join $models sg13g2_bondpad.lib]] {
    if {![file readable $path]} {
        refuse "the kit has no $path"
    }
}
foreach tool {stdbuf ngspice} {
    if {[auto_execok $tool] eq ""} {
        refuse "$tool is not on PATH"
    }
}

# DECK AND DUT
set deck_path [file normalize [dict get $options deck]]
set deck [textfile::read $deck_path deck refuse]
check_blocks $deck $deck_path
foreach dut_path $dut_paths {
    check_blocks [textfile::read $dut_path "DUT netlist" refuse] $dut_path
}

set deck_lines [split $deck \n]
set title [lindex $deck_lines 0]
if {[string trim $title] eq "" || [string match .* [string trim $title]]} {
    refuse "$deck_path: the first line is not a title"
}
set body {}
foreach line [lrange $deck_lines 1 end] {
    if {[regexp -nocase {^\s*\.end\s*$} $line]} {
        break
    }
    if {[regexp -nocase {^\s*\.lib\M} $line]} {
        refuse "$deck_path: '[string trim $line]': the runner loads the kit's models, so a deck has no .lib"
    }

    # A deck may hold defaults of the runner's parameters, which the lines
    # after the body replace, but the supply is always the corner's.
    if {[regexp -nocase {^\s*\.param\M(.*)$} $line -> assignments]} {
        foreach {- name} [regexp -all -inline {([A-Za-z_][A-Za-z0-9_]*)\s*=} $assignments] {
            if {[string tolower $name] eq "vdd"} {
                refuse "$deck_path: '[string trim $line]' sets $name, which the runner sets"
            }
        }
    }

    # ngspice would look for a relative path from the run folder.
    if {[regexp -nocase {^(\s*\.inc\w*\s+)["']?([^"'\s]+)["']?\s*$} $line -> card path]
            && [file pathtype $path] eq "relative"} {
        set found_path ""
        foreach folder [list [file dirname $deck_path] $root] {
            if {$found_path eq "" && [file isfile [file join $folder $path]]} {
                set found_path [file normalize [file join $folder $path]]
            }
        }
        if {$found_path eq ""} {
            refuse "$deck_path: '[string trim $line]': no such file beside the deck or in the project"
        }
        set line "$card\"$found_path\""
    }
    lappend body $line
}

# RUN FOLDER
set run_dir [file normalize [dict get $options dir]]
if {[catch {file mkdir $run_dir} message]} {
    refuse "cannot make the run folder: $message"
}

set lines {}
set others {}
foreach part {res cap} {
    if {[set $part] ne "typ"} {
        lappend others "$part [set $part]"
    }
}
lappend lines "* run at [join [concat $process [list "[format %g $vdd] V" "[format %g $temp] C"] $others] {, }]"
set end [expr {$mismatch ? "_mismatch" : ""}]
foreach {file section} $sections {
    if {$file ne "DIO"} {
        append section $end
    }
    lappend lines ".lib [file join $models corner$file.lib] $section"
}
lappend lines ".include [file join $models sg13g2_bondpad.lib]"
lappend lines ".option seed=$seed"
lappend lines ".temp [spice_number $temp]"
set parameter_lines [list ".param vdd=[spice_number $vdd]"]
dict for {name value} $params {
    lappend parameter_lines ".param $name=[spice_number $value]"
}
lappend lines {*}$parameter_lines
foreach dut_path $dut_paths {
    lappend lines ".include \"$dut_path\""
}

# The last .param wins, as in signoff's decks.
set lines [concat $lines $body $parameter_lines [list .end]]

set channel [open [file join $run_dir run.sp] w]
puts $channel [join $lines \n]
close $channel

file copy -force $kit_init [file join $run_dir .spiceinit]
set channel [open [file join $run_dir .spiceinit] a]
puts $channel "set num_threads=1"
close $channel

# SIMULATION
# Without stdbuf a message on stderr can land inside a printed number.
set log [file join $run_dir run.log]
set env(SPICE_USERINIT_DIR) $run_dir
cd $run_dir
set reasons {}
if {[catch {exec stdbuf -oL ngspice -b run.sp >& $log < /dev/null} message options]} {
    set code [dict get $options -errorcode]
    switch -- [lindex $code 0] {
        CHILDSTATUS {lappend reasons "ngspice exited with status [lindex $code end]"}
        CHILDKILLED {lappend reasons "ngspice was killed by [lindex $code 2]"}
        default {lappend reasons "ngspice did not run: $message"}
    }
}
if {![file readable $log]} {
    fail [concat $reasons [list "no log was written"]] $log
}
set channel [open $log r]
set text [read $channel]
close $channel

# LOG
set error_patterns {
    {\m(Error|ERROR|Fatal|FATAL)\M}
    {(?i)\merror:}
    {(?i)could not find}
    {(?i)no such (vector|variable|command)}
    {(?i)unknown subckt}
    {(?i)undefined parameter}
    {(?i)cannot compute substitute}
    {(?i)can't evaluate}
    {(?i)unable to}
    {(?i)is not available or has zero length}
    {(?i)not a valid .* line, ignored}
    {(?i)too (few|many) parameters}
    {(?i)simulation\(s\) aborted}
    {(?i)interrupted due to error}
    {(?i)timestep too small}
    {(?i)singular matrix}
    {(?i)^\s*\.?meas\w*\s.*failed!}
    {(?i)^Warning: (upper|lower) limit}
    {(?i)IC on non-existent node}
}
set figures {}
set counts [dict create]
set temperatures {}
foreach line [split [string map [list \r \n] $text] \n] {
    foreach pattern $error_patterns {
        if {[regexp $pattern $line]} {
            lappend reasons "ngspice: [string range [string trim $line] 0 199]"
            break
        }
    }
    if {[regexp {Doing analysis at TEMP = (\S+)} $line -> at]} {
        lappend temperatures $at
    }

    # Figures, and measures with their at=, from=, to=, targ= or trig=
    if {![regexp {^\s*"?([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$} $line -> name value]} {
        continue
    }
    dict incr counts $name
    regexp {^(\S+)\s+((at|from|to|targ|trig)=\s*\S+\s*)+$} $value -> value
    if {![textfile::is_number $value]} {
        lappend reasons "figure $name is '$value', not a finite number"
        continue
    }
    lappend figures $name $value
}
dict for {name count} $counts {
    if {$count > 1} {
        lappend reasons "figure $name is printed $count times"
    }
}
foreach name $expected {
    if {![dict exists $counts $name]} {
        lappend reasons "figure $name was not printed"
    }
}
if {[dict size $counts] == 0} {
    lappend reasons "the deck printed no figure"
}
if {[llength $temperatures] == 0} {
    lappend reasons "the deck ran no analysis"
}
foreach at [lsort -unique $temperatures] {
    if {![textfile::is_number $at]} {
        lappend reasons "the log's temperature '$at' is not a number"
    } elseif {abs($at - $temp) > 0.01} {
        lappend reasons "the deck ran at [spice_number $at] C, not [spice_number $temp] C"
    }
}
if {[llength $reasons]} {
    fail $reasons $log
}

foreach {name value} $figures {
    puts "$name = $value"
}
