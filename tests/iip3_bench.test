package require tcltest 2.5
namespace import ::tcltest::*
source [file join $test_dir rf.tcl]

set iip3_deck [file join $root benches iip3.sp]

# INTERCEPTS
# y = a1 x + a3 x^3 meets its third-order product where A^2 = 4/3 |a1 / a3|,
# and A is the amplitude of each tone at the matched input.
proc cubic_iip3_dbm {values} {
    set amplitude_squared [expr {4.0 / 3 * abs([dict get $values a1] / [dict get $values a3])}]
    expr {10 * log10($amplitude_squared / (2 * $rf::z0 * 1e-3))}
}

# Behind the notch, each product's intercept moves by the output network's
# gain at its tone over its gain at the product.
proc notch_gain {values f} {
    set branch [rf::add [rf::add [rf::resistor [dict get $values r]] [rf::inductor [dict get $values l] $f]] \
        [rf::capacitor [dict get $values c] $f]]
    set load [rf::inverse [rf::add [rf::inverse $branch] [rf::inverse [rf::resistor $rf::z0]]]]
    rf::mag [rf::div $load [rf::add $load [rf::resistor $rf::z0]]]
}

proc notch_intercepts {name} {
    set values [rf::case_values $name.spice]
    set cubic [cubic_iip3_dbm $values]
    list [expr {$cubic + 10 * log10([notch_gain $values 7.0e9] / [notch_gain $values 6.9e9])}] \
        [expr {$cubic + 10 * log10([notch_gain $values 7.1e9] / [notch_gain $values 7.2e9])}]
}

# CUBIC SOURCE
foreach corner {tt ff_cold} {
    test iip3-cubic-$corner "the cubic source gives its hand intercept within 0.5 dB at $corner" -body {
        lassign [rf::run iip3_cubic_$corner $iip3_deck [rf::case cubic.spice] -corner $corner] status found
        list $status [rf::near $found iip3_dbm [cubic_iip3_dbm [rf::case_values cubic.spice]] 0.5]
    } -result {0 ok}
}

test iip3-feed "the iip3 deck runs with the 1 nH feed" -body {
    lassign [rf::run iip3_feed $iip3_deck [rf::case cubic.spice] -corner tt -param lfeed=1e-9] status found
    list $status [rf::near $found iip3_dbm [cubic_iip3_dbm [rf::case_values cubic.spice]] 0.5]
} -result {0 ok}

# LOWER PRODUCT
# The notch below the tones deepens 2f1 - f2 and the one above deepens
# 2f2 - f1, so the lower intercept belongs to the other product each time.
foreach {name lower} {cubic_notch_low upper cubic_notch_high lower} {
    test iip3-$name "iip3_dbm of $name is the $lower product's intercept" -body {
        lassign [notch_intercepts $name] lower_product upper_product
        set expected [expr {min($lower_product, $upper_product)}]
        lassign [rf::run iip3_$name $iip3_deck [rf::case $name.spice] -corner tt] status found
        list $status [rf::near $found iip3_dbm $expected 0.5] \
            [expr {$lower_product < $upper_product ? "lower" : "upper"}] \
            [expr {abs($lower_product - $upper_product) > 1.5}]
    } -result [list 0 ok $lower 1]
}
