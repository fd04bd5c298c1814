package provide textfile 1.0

namespace eval textfile {
    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# A plain decimal number that fits a double
proc textfile::is_number {text} {
    variable number_pattern
    expr {[regexp $number_pattern $text] && abs(double($text)) <= 1.7976931348623157e308}
}

# The whole text of a file. A missing, unreadable or empty file is handed to
# the caller's refusal command, if one is given, and raises an error, each
# with a message that names it.
proc textfile::read {path what {refusal {}}} {
    if {![file isfile $path] || ![file readable $path]} {
        set message "no $what at $path"
    } else {
        set channel [open $path r]
        set text [::read $channel]
        close $channel
        if {[string trim $text] ne ""} {
            return $text
        }
        set message "the $what $path is empty"
    }
    if {[llength $refusal]} {
        uplevel 1 [list {*}$refusal $message]
    }
    return -code error $message
}

# Options given as -name value over a dict of defaults keyed by -name. An
# unknown option, one given twice and one without its value are handed to
# the caller's refusal command and raise an error.
proc textfile::options {arguments defaults refusal} {
    set given {}
    for {set index 0} {$index < [llength $arguments]} {incr index} {
        set option [lindex $arguments $index]
        set message ""
        if {![dict exists $defaults $option]} {
            set message "unknown option '$option'"
        } elseif {$option in $given} {
            set message "option $option is given twice"
        } elseif {$index + 1 >= [llength $arguments] || [lindex $arguments $index+1] eq ""} {
            set message "option $option needs a value"
        }
        if {$message ne ""} {
            uplevel 1 [list {*}$refusal $message]
            return -code error $message
        }
        lappend given $option
        dict set defaults $option [lindex $arguments [incr index]]
    }
    return $defaults
}

# Why a text is not a list of pairs with distinct keys, or an empty string
# when it is one. The message of a repeated key is the format repeated with
# the key put in for its %s.
proc textfile::pair_fault {value label repeated} {
    if {[catch {llength $value} count]} {
        return "$label is garbled: $count"
    }
    if {$count % 2} {
        return "$label has a key without a value"
    }
    set seen {}
    foreach {key item} $value {
        if {$key in $seen} {
            return [format $repeated $key]
        }
        lappend seen $key
    }
    return ""
}
