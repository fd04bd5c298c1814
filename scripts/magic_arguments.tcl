# Magic passes its own options and the script's path in argv, so a script's
# arguments are the words after its path. A wrong count stops Magic with
# exit status 2.
proc script_arguments {script counts usage} {
    global argv
    set index [lsearch -glob $argv *$script]
    set arguments [lrange $argv [expr {$index + 1}] end]
    if {$index < 0 || [llength $arguments] ni $counts} {
        puts stderr "[file rootname $script]: usage: magic -dnull -noconsole -rcfile <kit magicrc> scripts/$script $usage"
        exit 2
    }
    return $arguments
}
