package provide mismatch 1.0
package require textfile

namespace eval mismatch {
    variable scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    variable mos_keys {delvto factuo dw dl}
    variable draw_text "gauss(1,1,(mm_ok!=1?0:1))"
}

proc mismatch::refuse {message} {
    return -code error -errorcode {MISMATCH REFUSED} $message
}

# A SPICE number with an optional scale suffix (2u, 0.5e-6, 3meg), or an
# empty string for anything else
proc mismatch::number {text} {
    variable scales
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(t|g|meg|k|m|u|n|p|f|a)?$} \
            $text -> mantissa suffix]} {
        return ""
    }
    if {![textfile::is_number $mantissa]} {
        return ""
    }
    set value [expr {double($mantissa)}]
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scales [string tolower $suffix]]}]
    }
    return $value
}

proc mismatch::positive {args} {
    foreach {name value} $args {
        if {![string is double -strict $value] || !($value > 0) || $value == Inf} {
            refuse "$name '$value' is not a number above zero"
        }
    }
}

# MOS
# Gate-referred sigma in mV of one instance. The current-factor, width and
# length draws are referred to the gate through gm/ID, and every draw is
# shared by the m parallel copies of the instance.
proc mismatch::mos_sigma_mv {parameters w l m gm_id} {
    variable mos_keys
    foreach key $mos_keys {
        if {![dict exists $parameters $key]} {
            refuse "the MOS mismatch parameters have no $key"
        }
        positive $key [dict get $parameters $key]
    }
    positive w $w l $l m $m gm/ID $gm_id
    set area [expr {$m * $w * $l * 1e12}]
    set threshold [expr {[dict get $parameters delvto] / sqrt($area)}]
    set factor [expr {[dict get $parameters factuo] / sqrt($area)}]
    set width [expr {[dict get $parameters dw] / $w}]
    set length [expr {[dict get $parameters dl] / $l}]
    set current [expr {$factor ** 2 + $length ** 2 + $width ** 2}]
    expr {sqrt($threshold ** 2 + $current / $gm_id ** 2) * 1000}
}

# RPPD
# Resistance and relative sigma of one rppd instance from the r3_cmc
# mismatch equations with sw_mman=1 and drawn geometry (sw_mmgeo=0):
#   weff = weff + nsmm_w * smm_w / sqrt(m * l)
#   leff = leff + nsmm_l * smm_l / sqrt(m * w)
#   rsh  = rsh * exp(0.01 * nsmm_rsh * smm_rsh / sqrt(m * l * w))
# with w and l in um as the subckt hands them to the model. The contacts
# do not vary, so they dilute the body's sigma.
proc mismatch::rppd_unit {kit w l b m temp} {
    positive w $w l $l m $m
    if {![string is double -strict $b] || $b < 0} {
        refuse "b '$b' is not a number of zero or more"
    }
    if {![string is double -strict $temp]} {
        refuse "temperature '$temp' is not a number"
    }
    dict with kit {}
    set device_w [expr {$w + $width_offset}]
    set device_l [expr {($b + 1) * $l + (2 / $kappa * $device_w + $bend_space) * $b}]
    set w_um [expr {$device_w * 1e6}]
    set l_um [expr {$device_l * 1e6}]
    set weff_um [expr {$w_um + $xw}]
    set rise [expr {$temp - 27.0}]
    set body [expr {$rsh * $l_um / $weff_um * (1 + $rise * ($tc1 + $rise * $tc2))}]
    set contacts [expr {2 * $rzspec / $w * (1 + $rise * $tc1rc)}]
    set sheet [expr {0.01 * $smm_rsh / sqrt($m * $l_um * $w_um)}]
    set width [expr {$smm_w / sqrt($m * $l_um) / $weff_um}]
    set length [expr {$smm_l / sqrt($m * $w_um) / $l_um}]
    set body_sigma [expr {sqrt($sheet ** 2 + $width ** 2 + $length ** 2)}]
    dict create ohm [expr {($body + $contacts) / $m}] \
        sigma [expr {$body_sigma * $body / ($body + $contacts)}]
}

# RESISTOR NETWORK
# Resistance and relative sigma between two nodes of a network of
# independent resistors, each {node node ohm sigma}. The share of each
# resistor in the network's resistance is its share of the dissipated
# power, so units of unequal value or current are weighted properly.
proc mismatch::network {elements plus minus} {
    if {$plus eq $minus} {
        refuse "the network's ends are one node, $plus"
    }
    set nodes [list $plus]
    foreach element $elements {
        if {[llength $element] != 4} {
            refuse "a network element is {node node ohm sigma}, not '$element'"
        }
        lassign $element first second ohm sigma
        positive resistance $ohm
        if {![string is double -strict $sigma] || $sigma < 0} {
            refuse "sigma '$sigma' is not a number of zero or more"
        }
        foreach node [list $first $second] {
            if {$node ne $minus && $node ni $nodes} {
                lappend nodes $node
            }
        }
    }
    set size [llength $nodes]
    set matrix [lrepeat $size [lrepeat $size 0.0]]
    set vector [lrepeat $size 0.0]
    lset vector 0 1.0
    foreach element $elements {
        lassign $element first second ohm
        set conductance [expr {1.0 / $ohm}]
        set indices [lmap node [list $first $second] {lsearch -exact $nodes $node}]
        foreach row $indices {
            if {$row < 0} {
                continue
            }
            foreach column $indices {
                if {$column < 0} {
                    continue
                }
                set sign [expr {$row == $column ? 1 : -1}]
                lset matrix $row $column [expr {[lindex $matrix $row $column] + $sign * $conductance}]
            }
        }
    }
    set voltages [solve $matrix $vector]
    if {$voltages eq ""} {
        refuse "a resistor is not connected between $plus and $minus"
    }

    set resistance [lindex $voltages 0]
    set variance 0.0
    foreach element $elements {
        lassign $element first second ohm sigma
        set drop 0.0
        foreach node [list $first $second] sign {1 -1} {
            set index [lsearch -exact $nodes $node]
            if {$index >= 0} {
                set drop [expr {$drop + $sign * [lindex $voltages $index]}]
            }
        }
        set share [expr {$drop * $drop / $ohm / $resistance}]
        set variance [expr {$variance + ($share * $sigma) ** 2}]
    }
    dict create ohm $resistance sigma [expr {sqrt($variance)}]
}

# Gaussian elimination with partial pivoting, or an empty list for a
# singular matrix
proc mismatch::solve {matrix vector} {
    set size [llength $vector]
    set scale 0.0
    foreach row $matrix {
        foreach value $row {
            set scale [expr {max($scale, abs($value))}]
        }
    }
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $column]) <= 1e-12 * $scale} {
            return {}
        }
        if {$pivot != $column} {
            set swap [lindex $matrix $pivot]
            lset matrix $pivot [lindex $matrix $column]
            lset matrix $column $swap
            set swap [lindex $vector $pivot]
            lset vector $pivot [lindex $vector $column]
            lset vector $column $swap
        }
        set head [lindex $matrix $column $column]
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set ratio [expr {[lindex $matrix $row $column] / $head}]
            if {$ratio == 0} {
                continue
            }
            for {set index $column} {$index < $size} {incr index} {
                lset matrix $row $index [expr {[lindex $matrix $row $index] - $ratio * [lindex $matrix $column $index]}]
            }
            lset vector $row [expr {[lindex $vector $row] - $ratio * [lindex $vector $column]}]
        }
    }
    set result [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $vector $row]
        for {set index [expr {$row + 1}]} {$index < $size} {incr index} {
            set sum [expr {$sum - [lindex $matrix $row $index] * [lindex $result $index]}]
        }
        lset result $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $result
}

# COMBINING
proc mismatch::combine {values} {
    set sum 0.0
    foreach value $values {
        if {![string is double -strict $value]} {
            refuse "'$value' is not a number"
        }
        set sum [expr {$sum + $value * $value}]
    }
    expr {sqrt($sum)}
}

# The name of the largest value of a list of name value pairs; the first
# one given wins a tie
proc mismatch::largest {pairs} {
    if {[llength $pairs] == 0 || [llength $pairs] % 2} {
        refuse "'$pairs' is not a list of name value pairs"
    }
    set best ""
    foreach {name value} $pairs {
        if {![string is double -strict $value]} {
            refuse "$name '$value' is not a number"
        }
        if {$best eq "" || $value > $top} {
            set best $name
            set top $value
        }
    }
    return $best
}

# Groups of devices, each device a dict with path, group and contribution,
# summed in quadrature. Returns the groups, largest first, each with its
# sigma and largest device, then the total and the largest group.
proc mismatch::rank {devices} {
    set order {}
    set members [dict create]
    foreach device $devices {
        foreach key {path group contribution} {
            if {![dict exists $device $key]} {
                refuse "a device has no $key: '$device'"
            }
        }
        set group [dict get $device group]
        if {![dict exists $members $group]} {
            lappend order $group
        }
        dict lappend members $group [dict get $device path] [dict get $device contribution]
    }
    if {[llength $order] == 0} {
        refuse "there is no device to rank"
    }
    set groups {}
    foreach group $order {
        set pairs [dict get $members $group]
        set sigma [combine [lmap {- value} $pairs {set value}]]
        lappend groups [dict create name $group sigma $sigma largest [largest $pairs]]
    }
    set groups [lsort -command [list mismatch::descending sigma name] $groups]
    set total [combine [lmap group $groups {dict get $group sigma}]]
    set largest_group [largest [concat {*}[lmap group $groups {
        list [dict get $group name] [dict get $group sigma]
    }]]]
    dict create groups $groups total $total largest_group $largest_group
}

# Orders dicts by one value, largest first, and by a name where they tie
proc mismatch::descending {key tie first second} {
    set difference [expr {[dict get $second $key] - [dict get $first $key]}]
    if {$difference != 0} {
        return [expr {$difference > 0 ? 1 : -1}]
    }
    string compare [dict get $first $tie] [dict get $second $tie]
}

# KIT FILES
# Logical lines of SPICE text after its first skip lines, each {first last
# text}: continuations joined, comments and trailing ';' and '$' remarks
# dropped
proc mismatch::joined_lines {text {skip 0} {where ""}} {
    set entries {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {$number <= $skip} {
            continue
        }
        regsub {;.*$} $line {} line
        regsub {(^|\s)\$(\s.*)?$} $line {} line
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $entries] == 0} {
                refuse [string trimleft "$where line $number continues no line"]
            }
            lassign [lindex $entries end] first - joined
            lset entries end [list $first $number "$joined [string range $line 1 end]"]
            continue
        }
        lappend entries [list $number $number $line]
    }
    return $entries
}

# Logical lines of a kit library, each {line text}
proc mismatch::logical_lines {text} {
    lmap entry [joined_lines $text] {
        list [lindex $entry 0] [lindex $entry 2]
    }
}

# name=value words of a line, with the blanks inside quotes and around '='
# dropped
proc mismatch::assignments {text where} {
    regsub -all {\s*=\s*} $text = text
    set result [dict create]
    foreach {- name value} [regexp -all -inline {([A-Za-z_][A-Za-z0-9_]*)=('[^']*'|\S+)} $text] {
        set value [string map {' {} " " {}} $value]
        if {[dict exists $result [string tolower $name]]} {
            refuse "$where sets $name twice"
        }
        dict set result [string tolower $name] $value
    }
    return $result
}

proc mismatch::kit_text {folder name} {
    set path [file join $folder $name]
    if {[catch {textfile::read $path "kit file"} text]} {
        refuse $text
    }
    return $text
}

proc mismatch::kit_number {value where} {
    set number [number $value]
    if {$number eq ""} {
        refuse "$where is '$value', not a number"
    }
    return $number
}

# The eight parameters of sg13g2_moslv_mismatch.lib, checked against the
# way sg13g2_moslv_mod_mismatch.lib draws them for every instance
proc mismatch::read_mos_kit {folder} {
    variable mos_keys
    set name sg13g2_moslv_mismatch.lib
    set path [file join $folder $name]
    set found [dict create]
    foreach entry [logical_lines [kit_text $folder $name]] {
        lassign $entry number line
        if {![regexp -nocase {^\.param\s+([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)$} $line -> key value]} {
            refuse "$path line $number: cannot read '$line'"
        }
        set key [string tolower $key]
        if {[dict exists $found $key]} {
            refuse "$path line $number: $key is set twice"
        }
        dict set found $key [list $value $number]
    }
    set kit [dict create]
    foreach kind {nmos pmos} {
        foreach key $mos_keys {
            set parameter sg13g2_lv_${kind}_${key}_mm
            if {![dict exists $found $parameter]} {
                refuse "$path has no $parameter"
            }
            lassign [dict get $found $parameter] value number
            set number [kit_number $value "$path line $number: $parameter"]
            if {$number <= 0} {
                refuse "$path: $parameter is $value, not above zero"
            }
            dict set kit $kind $key $number
        }
    }

    set name sg13g2_moslv_mod_mismatch.lib
    set path [file join $folder $name]
    set lines [logical_lines [kit_text $folder $name]]
    foreach kind {nmos pmos} {
        set prefix sg13g2_lv_${kind}
        set expected [dict create \
            w "agauss(w,${prefix}_dw_mm,(mm_ok!=1?0:1))" \
            l "agauss(l,${prefix}_dl_mm,(mm_ok!=1?0:1))" \
            delvto "agauss(0,${prefix}_delvto_mm/sqrt(m*l*w*1e12),(mm_ok!=1?0:1))" \
            factuo "agauss(1,${prefix}_factuo_mm/sqrt(m*l*w*1e12),(mm_ok!=1?0:1))" \
            mult m]
        set inside 0
        set instances 0
        foreach entry $lines {
            lassign $entry number line
            set words [regexp -all -inline {\S+} $line]
            set first [string tolower [lindex $words 0]]
            if {$first eq ".subckt"} {
                set inside [string equal -nocase [lindex $words 1] sg13_lv_$kind]
                continue
            }
            if {$first eq ".ends"} {
                set inside 0
                continue
            }
            if {!$inside || ![string equal -nocase $first nsg13_lv_$kind]} {
                continue
            }
            incr instances
            set given [assignments $line "$path line $number"]
            dict for {key text} $expected {
                if {![dict exists $given $key] || [dict get $given $key] ne $text} {
                    refuse "$path line $number: sg13_lv_$kind does not draw $key as $text"
                }
            }
        }
        if {$instances == 0} {
            refuse "$path holds no Nsg13_lv_$kind in a subckt sg13_lv_$kind"
        }
    }
    return $kit
}

# The rppd subckt and its r3_cmc model in resistors_mod_mismatch.lib, and
# the sheet resistance of one resistor corner in cornerRES.lib. Only the
# forms of the kit's own equations are accepted; a parameter that the
# equations of rppd_unit leave out must stay at its r3_cmc default.
proc mismatch::read_rppd_kit {folder corner} {
    variable draw_text
    set name resistors_mod_mismatch.lib
    set path [file join $folder $name]
    set parameters ""
    set element ""
    set model ""
    set inside 0
    foreach entry [logical_lines [kit_text $folder $name]] {
        lassign $entry number line
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [string equal -nocase [lindex $words 1] rppd]
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside} {
            continue
        }
        if {$first eq ".param" && $parameters eq ""} {
            set parameters [list $number $line]
        } elseif {$first eq "nr1" && $element eq ""} {
            set element [list $number $line]
        } elseif {$first eq ".model" && [string equal -nocase [lindex $words 1] res_rppd]} {
            set model [list $number $line]
        }
    }
    foreach {part what} {parameters ".param line" element "NR1 line" model ".model res_rppd"} {
        if {[set $part] eq ""} {
            refuse "$path: the subckt rppd has no $what"
        }
    }

    lassign $parameters number line
    set where "$path line $number"
    set given [assignments $line $where]
    set kit [dict create]
    foreach {key field} {kappa kappa ps bend_space rzspec rzspec} {
        if {![dict exists $given $key]} {
            refuse "$where: rppd has no $key"
        }
        dict set kit $field [kit_number [dict get $given $key] "$where: $key"]
    }
    foreach {key form} {
        weff {^w\+(.+)$}
        leff {^\(b\+1\)\*l\+\(2/kappa\*weff\+ps\)\*b$}
        rz {^rzspec/w-\(postsim>0\)\*rqrc/w$}
        postsim {^0$}
        sw_et {^0$}
        mm_ok {^1$}
    } {
        if {![dict exists $given $key] || ![regexp $form [dict get $given $key] -> offset]} {
            refuse "$where: rppd does not set $key as the split expects"
        }
        if {$key eq "weff"} {
            dict set kit width_offset [kit_number $offset "$where: weff offset"]
        }
    }

    lassign $element number line
    set where "$path line $number"
    if {![regexp -nocase {^nr1\s+1\s+bn\s+2\s+dt\s+res_rppd\s} $line]} {
        refuse "$where: the rppd body is not 'NR1 1 bn 2 dt res_rppd'"
    }
    set given [assignments $line $where]
    dict for {key text} [dict create l leff w weff m m c1 1 c2 1 sw_mman 1 sw_et sw_et \
            nsmm_rsh $draw_text nsmm_w $draw_text nsmm_l $draw_text] {
        if {![dict exists $given $key] || [string tolower [dict get $given $key]] ne $text} {
            refuse "$where: NR1 does not set $key=$text"
        }
    }

    lassign $model number line
    set where "$path line $number"
    set given [assignments $line $where]
    if {![dict exists $given rsh] || [dict get $given rsh] ne "rsh_rppd"} {
        refuse "$where: res_rppd does not take rsh=rsh_rppd"
    }
    if {![dict exists $given rc] || [dict get $given rc] ne "rz"} {
        refuse "$where: res_rppd does not take rc=rz"
    }
    foreach key {xw tc1 tc2 tc1rc smm_rsh smm_w smm_l} {
        if {![dict exists $given $key]} {
            refuse "$where: res_rppd has no $key"
        }
        dict set kit $key [kit_number [dict get $given $key] "$where: $key"]
    }
    foreach key {smm_rsh smm_w smm_l} {
        if {[dict get $kit $key] <= 0} {
            refuse "$where: $key is [dict get $given $key], not above zero"
        }
    }
    foreach key {xl xlw nwxw wexw fdxwinf rcw tc2rc tc1w tc1l tc1wl tc2w tc2l tc2wl
            sw_mmgeo sig_rsh sig_w sig_l scale shrink tnom} {
        if {[dict exists $given $key]} {
            refuse "$where: res_rppd sets $key, which the split does not model"
        }
    }

    set name cornerRES.lib
    set path [file join $folder $name]
    set section res_${corner}_mismatch
    set inside 0
    set sheet {}
    set included 0
    foreach entry [logical_lines [kit_text $folder $name]] {
        lassign $entry number line
        if {[regexp -nocase {^\.lib\s+(\S+)$} $line -> name]} {
            set inside [string equal -nocase $name $section]
            continue
        }
        if {[regexp -nocase {^\.endl\M} $line]} {
            set inside 0
            continue
        }
        if {!$inside} {
            continue
        }
        if {[regexp -nocase {^\.param\s+rsh_rppd\s*=\s*(\S+)$} $line -> value]} {
            lappend sheet [kit_number $value "$path line $number: rsh_rppd"]
        }
        if {[regexp -nocase {^\.include\s+resistors_mod_mismatch\.lib$} $line]} {
            set included 1
        }
    }
    if {[llength $sheet] != 1} {
        refuse "$path: section $section sets rsh_rppd [llength $sheet] times, not once"
    }
    if {!$included} {
        refuse "$path: section $section does not include resistors_mod_mismatch.lib"
    }
    dict set kit rsh [lindex $sheet 0]
    positive rsh_rppd [dict get $kit rsh]
    return $kit
}
