package require tcltest 2.5
namespace import ::tcltest::*

set chains_script [file join $root cells chains.tcl]
set chains_dir [file join $scratch chains]
file mkdir $chains_dir

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# COMMITTED CHAINS
test chains-fresh "cells/bias.spice equals what cells/chains.tcl writes from it" -body {
    set out [file join $chains_dir fresh.spice]
    lassign [run_status tclsh $chains_script $out] status output
    list $status [expr {[read_file $out] eq [read_file [file join $root cells bias.spice]]}]
} -result {0 1}

test chains-variant "a variant changes only the chain that it names" -body {
    set out [file join $chains_dir r2_80.spice]
    lassign [run_status tclsh $chains_script $out r2_chain=80] status output
    set text [read_file $out]
    regexp {\.subckt r2_chain plus minus sub\n(.*?)\n\.ends r2_chain} $text -> body
    regexp {\.subckt r1_chain plus minus sub\n(.*?)\n\.ends r1_chain} $text -> r1_body
    list $status [llength [split $body \n]] [llength [split $r1_body \n]]
} -result {0 80 40}

# REFUSALS
foreach {name arguments pattern} {
    unknown_chain   {out.spice rf_chain=5}                 {*'rf_chain=5' is not r1_chain, r2_chain or rref_chain=COUNT*}
    zero_count      {out.spice r2_chain=0}                 {*'r2_chain=0' is not*}
    word_count      {out.spice r2_chain=many}              {*'r2_chain=many' is not*}
    repeated        {out.spice r2_chain=80 r2_chain=90}    {*r2_chain is given twice*}
    setting_first   {r2_chain=80}                          {*the first argument is the output path*}
} {
    test chains-refuse-$name "chains.tcl refuses $name and writes nothing" -body {
        set before [glob -nocomplain -directory $chains_dir *]
        set here [pwd]
        cd $chains_dir
        lassign [run_status tclsh $chains_script {*}$arguments] status output
        cd $here
        list $status [string match $pattern $output] \
            [expr {[lsort [glob -nocomplain -directory $chains_dir *]] eq [lsort $before]}]
    } -result {2 1 1}
}
