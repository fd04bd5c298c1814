package provide textfile 1.0

namespace eval textfile {}

# The whole text of a file. A missing, unreadable or empty file is handed to
# the caller's refusal command with a message that names it.
proc textfile::read {path what refusal} {
    if {![file isfile $path] || ![file readable $path]} {
        uplevel 1 [list {*}$refusal "no $what at $path"]
        return -code error "no $what at $path"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        uplevel 1 [list {*}$refusal "the $what $path is empty"]
        return -code error "the $what $path is empty"
    }
    return $text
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
