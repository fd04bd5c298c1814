package require tcltest 2.5
namespace import ::tcltest::*
source [file join $test_dir rf.tcl]

set noise_deck [file join $root benches noise.sp]

# NOISE FACTORS
# With the source at T0 and a noiseless load, an element at the bench
# temperature T adds T / T0 times its share of the source's noise.
proc pad_f {kelvin f} {
    set loss [dict get [rf::case_values pad_6db.spice] loss]
    expr {1 + ($loss - 1) * $kelvin / $rf::t0}
}

proc series_r_f {kelvin f} {
    expr {1 + $kelvin / $rf::t0 * [dict get [rf::case_values series_50.spice] r] / $rf::z0}
}

# A shunt branch across the line adds T / T0 times Rs Re(Y).
proc shunt_f {name kelvin f} {
    set values [rf::case_values $name.spice]
    set reactance [expr {[dict exists $values c] ? [rf::capacitor [dict get $values c] $f]
        : [rf::inductor [dict get $values l] $f]}]
    set admittance [rf::inverse [rf::add [rf::resistor [dict get $values r]] $reactance]]
    expr {1 + $kelvin / $rf::t0 * $rf::z0 * [lindex $admittance 0]}
}

proc noise_case {name corner command args} {
    global noise_deck
    lassign [rf::run noise_${name}_$corner $noise_deck [rf::case $name.spice] -corner $corner {*}$args] \
        status found output
    if {$status != 0} {
        return "status $status: $output"
    }
    set kelvin [rf::kelvin $corner]
    set misses {}
    dict for {figure value} [rf::noise_figures [list {*}$command $kelvin]] {
        if {[set result [rf::near $found $figure $value 0.05]] ne "ok"} {
            lappend misses $result
        }
    }
    if {[llength $misses]} {
        return [join $misses "; "]
    }
    return ok
}

# WHOLE DECK ON EACH NETWORK
foreach {name corner command} {
    pad_6db tt pad_f
    pad_6db ff_hot pad_f
    pad_6db ff_cold pad_f
    series_50 tt series_r_f
    series_50 ss_hot series_r_f
    shunt_rc tt {shunt_f shunt_rc}
    shunt_rl tt {shunt_f shunt_rl}
} {
    test noise-$name-$corner "nf_max_db and nf_avg_db of $name at $corner are their hand values" -body {
        noise_case $name $corner $command
    } -result ok
}

test noise-feed "the noise deck runs with the 1 nH feed" -body {
    noise_case pad_6db tt pad_f -param lfeed=1e-9
} -result ok

# DR4
# The pad at 85 C gives 6.73 dB only with its source at 290 K. At the bench
# temperature it would read 10 log10(L T / T0), 6.94 dB.
test noise-dr4 "the 6 dB pad at 85 C gives 6.73 dB" -body {
    lassign [rf::run noise_dr4 $noise_deck [rf::case pad_6db.spice] -corner ff_hot] status found
    list $status [rf::near $found nf_max_db [expr {10 * log10([pad_f [rf::kelvin ff_hot] 0])}] 0.05] \
        [format %.2f [dict get $found nf_max_db]]
} -result {0 ok 6.73}

test noise-source-at-bench "with its source at the bench temperature the deck misses the pad at 85 C" -body {
    set copy [file join $scratch rf noise_source_at_bench]
    file delete -force $copy
    file mkdir [file join $copy benches]
    foreach deck_file {noise.sp feed.inc} {
        file copy [file join $root benches $deck_file] [file join $copy benches $deck_file]
    }
    lassign [run_status patch -d $copy -p1 -i [file join $root tests faults noise_source_at_bench.patch]] patched
    lassign [rf::run noise_source_at_bench_run [file join $copy benches noise.sp] [rf::case pad_6db.spice] \
        -corner ff_hot] status found
    set kelvin [rf::kelvin ff_hot]
    list $patched $status [string match *expected* [rf::near $found nf_max_db [expr {10 * log10([pad_f $kelvin 0])}] 0.05]] \
        [rf::near $found nf_max_db [expr {10 * log10(4 * $kelvin / $rf::t0)}] 0.05]
} -result {0 0 1 ok}

# WORST OF THE BAND
test noise-order "the shunt RC network is noisiest at 10.6 GHz and the shunt RL at 3.1 GHz" -body {
    set kelvin [rf::kelvin tt]
    list [expr {[shunt_f shunt_rc $kelvin 10.6e9] > [shunt_f shunt_rc $kelvin 3.1e9] * 1.1}] \
        [expr {[shunt_f shunt_rl $kelvin 3.1e9] > [shunt_f shunt_rl $kelvin 10.6e9] * 1.1}]
} -result {1 1}
