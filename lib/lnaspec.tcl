package provide lnaspec 1.0
package require textfile

namespace eval lnaspec {
    variable name_pattern {^[A-Za-z_][A-Za-z0-9_]*$}

    # KEYS AND THEIR KINDS
    variable top {
        band_ghz band
        stability_band_ghz band
        vdd_v positive
        lfeed_nh feeds
        binding binding
        stretch stretch
        corners corners
        crossings corners
    }
    variable binding {
        s21_min_db number
        s11_max_db number
        s22_max_db number
        nf_max_db positive
        pdc_max_mw positive
        k_min number
        delta_max positive
        mismatch_samples count
    }
    variable stretch {
        s21_ripple_max_db positive
        iip3_min_dbm number
        area_max_um2 positive
    }
    variable corner {
        process {tt ss ff}
        vdd positive
        temp temperature
        res {typ wcs bcs}
        cap {typ wcs bcs}
    }
}

proc lnaspec::refuse {path message} {
    return -code error -errorcode {LNASPEC} "$path: $message"
}

# The file is evaluated with every command but return and list hidden and
# every namespace deleted, so it can neither run a loop nor reach the file
# system. The command limit is a second guard.
proc lnaspec::read {path} {
    set text [textfile::read $path "specification"]
    set safe [interp create -safe]
    set count [$safe eval {info cmdcount}]
    set children [$safe eval {namespace children ::}]
    foreach command [$safe eval {info commands}] {
        if {$command ni {return list}} {
            $safe hide $command
        }
    }
    foreach child $children {
        $safe invokehidden namespace delete $child
    }
    interp limit $safe command -value [expr {$count + 1000}]
    set code [catch {$safe eval $text} result]
    interp delete $safe
    if {$code} {
        refuse $path "cannot be read: $result"
    }
    return [check_spec $path $result]
}

# Pairs of a dict in the order written, so that a key given twice is seen.
# The prefix is the path of keys above, and the label names the dict.
proc lnaspec::pairs {path prefix label value} {
    set name [string map {% %%} [join $prefix .]]
    set fault [textfile::pair_fault $value $label "key [string trimleft $name.%s .] is given twice"]
    if {$fault ne ""} {
        refuse $path $fault
    }
    return $value
}

proc lnaspec::check_keys {path where value kinds} {
    set label [expr {$where eq "" ? "the specification" : "key [join $where .]"}]
    set result {}
    foreach {key item} [pairs $path $where $label $value] {
        set full [join [concat $where $key] .]
        if {![dict exists $kinds $key]} {
            refuse $path "unknown key $full"
        }
        dict set result $key [check_value $path $full $item [dict get $kinds $key]]
    }
    dict for {key kind} $kinds {
        if {![dict exists $result $key]} {
            refuse $path "missing key [join [concat $where $key] .]"
        }
    }
    return $result
}

proc lnaspec::number {path key text} {
    if {![textfile::is_number $text]} {
        refuse $path "key $key: '$text' is not a number"
    }
    return $text
}

proc lnaspec::check_value {path key value kind} {
    variable binding
    variable stretch
    variable corner
    variable name_pattern
    switch -- $kind {
        number {
            return [number $path $key $value]
        }
        positive {
            set value [number $path $key $value]
            if {$value <= 0} {
                refuse $path "key $key: $value is not above 0"
            }
            return $value
        }
        count {
            if {![regexp {^[1-9][0-9]{0,5}$} $value]} {
                refuse $path "key $key: '$value' is not a whole number from 1 to 999999"
            }
            return $value
        }
        temperature {
            set value [number $path $key $value]
            if {$value < -55 || $value > 150} {
                refuse $path "key $key: $value is outside -55 C to 150 C"
            }
            return $value
        }
        band {
            if {[catch {llength $value} count] || $count != 2} {
                refuse $path "key $key: '$value' is not a pair of edges"
            }
            lassign $value low high
            set low [number $path $key $low]
            set high [number $path $key $high]
            if {$low <= 0} {
                refuse $path "key $key: the lower edge $low is not above 0"
            }
            if {$low == $high} {
                refuse $path "key $key: the band $low to $high has no width"
            }
            if {$low > $high} {
                refuse $path "key $key: the band $low to $high is reversed"
            }
            return [list $low $high]
        }
        feeds {
            if {[catch {llength $value} count] || $count == 0} {
                refuse $path "key $key: '$value' is not a list of inductances"
            }
            set result {}
            foreach item $value {
                set item [number $path $key $item]
                if {$item < 0} {
                    refuse $path "key $key: $item is below 0"
                }
                lappend result $item
            }
            return $result
        }
        binding - stretch {
            return [check_keys $path $key $value [set $kind]]
        }
        corners {
            set result {}
            foreach {name item} [pairs $path [list $key] "key $key" $value] {
                if {![regexp $name_pattern $name]} {
                    refuse $path "key $key: corner name '$name' is not a plain identifier"
                }
                dict set result $name [check_keys $path "$key $name" $item $corner]
            }
            if {[dict size $result] == 0 && $key eq "corners"} {
                refuse $path "key $key holds no corner"
            }
            return $result
        }
        default {
            if {$value ni $kind} {
                refuse $path "key $key: '$value' is not one of [join $kind {, }]"
            }
            return $value
        }
    }
}

proc lnaspec::check_spec {path value} {
    variable top
    set spec [check_keys $path "" $value $top]
    set names [dict keys [dict get $spec corners]]
    foreach name [dict keys [dict get $spec crossings]] {
        if {$name in $names} {
            refuse $path "corner $name is both a corner and a crossing"
        }
    }
    return $spec
}

# Every corner and crossing, in the order written
proc lnaspec::all_corners {spec} {
    dict merge [dict get $spec corners] [dict get $spec crossings]
}
