# Run as: tclsh study/gain/search.tcl -design FILE -out FILE [-name NAME] [-seed N]
#     [-evaluations N] [-batch N] [-workers N] [-vary KEYS] [-current MA] [-headroom slow|all]
#     [-method es|pattern] [-step S] [-style ideal|loaded|kit]
# A (1+batch) evolution strategy, or a pattern search, from the design, limited
# by a count of evaluations.

set tool search
source [file join [file dirname [file normalize [info script]]] study.tcl]

# OPTIONS
set defaults [dict create -design "" -out "" -name search -seed 1 -evaluations 200 -batch 8 \
    -workers 4 -vary all -current "" -headroom slow -method es -step 0.15 -style ideal]
set options [textfile::options $argv $defaults refuse]
check_options $options {-design -out}
foreach {option least greatest} {-seed 1 2147483647 -evaluations 1 100000 -batch 1 64} {
    set value [dict get $options $option]
    if {![regexp {^[1-9][0-9]*$} $value] || $value < $least || $value > $greatest} {
        refuse "$option '$value' is not a whole number from $least to $greatest"
    }
}
if {[dict get $options -style] ni {ideal loaded kit}} {
    refuse "-style '[dict get $options -style]' is not ideal, loaded or kit"
}
set gain::netlist_style [dict get $options -style]
if {[dict get $options -method] ni {es pattern}} {
    refuse "-method '[dict get $options -method]' is not es or pattern"
}
set step [dict get $options -step]
if {![textfile::is_number $step] || $step < 0.01 || $step > 1} {
    refuse "-step '$step' is not a number from 0.01 to 1"
}
set name [dict get $options -name]

if {[catch {gain::setup $root} message]} {
    refuse $message
}
if {[catch {gain::read_any_design [dict get $options -design] $gain::family} start]} {
    refuse $start
}
set current [dict get $options -current]
if {$current ne ""} {
    dict set start current_ma $current
    if {[catch {gain::check_design $start $gain::family "-current"} message]} {
        refuse $message
    }
}
if {[catch {gain::choose_headroom [dict get $options -headroom]} message]} {
    refuse $message
}
if {[catch {gain::free_keys $start [dict get $options -vary]} vary]} {
    refuse $vary
}
if {[llength $vary] == 0 && [dict get $options -vary] ne "none"} {
    refuse "-vary '[dict get $options -vary]' names no key that the search may vary"
}
set out_path [file normalize [dict get $options -out]]
if {![file isdirectory [file dirname $out_path]]} {
    refuse "no folder for -out at [file dirname $out_path]"
}
set run_dir [file join $root build study gain $name]
file delete -force $run_dir
file mkdir $run_dir

# SEARCH
# Every candidate of a batch is drawn before any is run, so the result
# depends on the seed and the figures alone, not on which run ends first.
# The pattern search tries each key up and down by the step, takes the best
# move that scores higher, and halves the step when none does.
expr {srand([dict get $options -seed])}
set limit [dict get $options -evaluations]
set batch [dict get $options -batch]
set workers [dict get $options -workers]
set method [dict get $options -method]
set best $start
set best_result [lindex [gain::evaluate [list $start] $run_dir $workers] 0]
if {![dict get $best_result ran]} {
    refuse "the starting design does not run: [dict get $best_result reason]"
}
set evaluations 1
set trace [list [list 1 [dict get $best_result score] [dict get $best_result s21_worst_db]]]
set log [open [file join $run_dir evaluations.txt] w]
puts $log [list 1 [dict get $best_result score] $start]
while {$evaluations < $limit && [llength $vary] && $step >= 0.01} {
    set count [expr {min($batch, $limit - $evaluations)}]
    set candidates {}
    if {$method eq "es"} {
        for {set index 0} {$index < $count} {incr index} {
            lappend candidates [gain::mutate $best $vary $step]
        }
    } else {
        foreach key $vary {
            foreach sense {1 -1} {
                set candidate [gain::nudge $best $key $sense $step]
                if {$candidate ne $best && $candidate ni $candidates} {
                    lappend candidates $candidate
                }
            }
        }
        set candidates [lrange $candidates 0 [expr {$limit - $evaluations - 1}]]
    }
    set results [gain::evaluate $candidates $run_dir $workers]
    set improved 0
    foreach candidate $candidates result $results {
        incr evaluations
        puts $log [list $evaluations [expr {[dict get $result ran] ? [dict get $result score] : "failed"}] $candidate]
        if {[dict get $result ran] && [dict get $result score] > [dict get $best_result score]} {
            set best $candidate
            set best_result $result
            set improved 1
        }
    }
    flush $log
    if {$method eq "es"} {
        set step [expr {$improved ? min(0.5, $step * 1.25) : max(0.01, $step * 0.9)}]
    } elseif {!$improved} {
        set step [expr {$step / 2}]
    }
    if {$improved} {
        lappend trace [list $evaluations [dict get $best_result score] [dict get $best_result s21_worst_db]]
        puts "search: $evaluations evaluations, score [format %.3f [dict get $best_result score]] dB,\
            lowest S21 [format %.3f [dict get $best_result s21_worst_db]] dB in [dict get $best_result s21_worst_case]"
    }
}
close $log

# The best design's headroom at every point of the bias table
gain::choose_headroom all
set best_result [lindex [gain::evaluate [list $best] $run_dir $workers] 0]
if {![dict get $best_result ran]} {
    refuse "the best design does not run at every point: [dict get $best_result reason]"
}
gain::write_result $out_path $best $best_result [list \
    method $method style [dict get $options -style] seed [dict get $options -seed] evaluations $evaluations batch $batch \
    start [file tail [dict get $options -design]] vary $vary trace $trace]
puts "search: wrote $out_path"
