package provide verifydoc 1.0
package require formulas

namespace eval verifydoc {
    variable limit 0.01
    variable notch_paper "the dual-wideband notch LNA paper"
    variable reuse_paper "the UWB LH-LNA paper"

    # Exponents of kg, m, s and A
    variable henry {1 2 -2 -2}
    variable farad {-1 -2 4 2}
    variable unit_names {
        Hz {0 0 -1 0}
        S {-1 -2 3 2}
        ohm {1 2 -3 -2}
        s {0 0 1 0}
        F {-1 -2 4 2}
        1/F {1 2 -4 -2}
    }
}

# UNITS
proc verifydoc::unit_product {first second} {
    lmap a $first b $second {expr {$a + $b}}
}

# A unit to the power numerator/denominator, which must leave whole exponents
proc verifydoc::unit_power {unit numerator {denominator 1}} {
    lmap a $unit {
        if {($a * $numerator) % $denominator} {
            return -code error "[unit_name $unit] has no power $numerator/$denominator"
        }
        expr {$a * $numerator / $denominator}
    }
}

proc verifydoc::unit_name {unit} {
    variable unit_names
    dict for {name exponents} $unit_names {
        if {$exponents eq $unit} {
            return $name
        }
    }
    return "kg^[lindex $unit 0] m^[lindex $unit 1] s^[lindex $unit 2] A^[lindex $unit 3]"
}

# Unit of 1 / (2 pi sqrt(L Ceq))
proc verifydoc::resonance_unit {capacitance_unit} {
    variable henry
    unit_name [unit_power [unit_product $henry $capacitance_unit] -1 2]
}

# ROWS
# Each row is a dict. A gating row holds the value recomputed here and the
# expected one; every row holds the value that the document prints.
proc verifydoc::rows {} {
    variable notch_paper
    variable reuse_paper
    variable farad
    set rows {}

    set width [expr {1e6 * [formulas::width_for_current 7.8e-3 387e-6 0.75 0.5 0.18e-6]}]
    lappend rows [dict create name m1_width gate 1 value $width expected 116 unit um source 116 \
        what "M1 width from the square law, ID 7.8 mA, uCox 387 uA/V2, VGS 0.75 V, Vt 0.5 V, L 0.18 um" \
        where "$notch_paper, Section II.A"]

    set frequency [expr {1e-9 * [formulas::resonance [expr {1.2e-9 + 0.236e-9}] 131.683e-15]}]
    lappend rows [dict create name high_resonance gate 1 value $frequency expected 11.57 unit GHz source 11.57 \
        what "high-band resonance of 1.2 nH + 0.236 nH with Cgs 131.683 fF" \
        where "$notch_paper, Section II.B"]

    # Cox is 9.46 fF/um2 in Section II.B, where Section II.A gives 8.6 fF/um2.
    set width [expr {1e6 * [formulas::width_for_capacitance 131.683e-15 9.46e-3 0.18e-6]}]
    lappend rows [dict create name cgs_width gate 1 value $width expected 116 unit um source 110 \
        what "width for Cgs = 2/3 Cox W L = 131.683 fF, Cox 9.46 fF/um2, L 0.18 um" \
        where "$notch_paper, Section II.B"]

    # The text prints no values of Lf, Cb2 or Cgs3, so only the unit of
    # equation (9) can be compared.
    set series_unit $farad
    set source_unit [unit_power $farad -1]
    lappend rows [dict create name notch_unit gate 0 value [resonance_unit $series_unit] unit "" \
        source [resonance_unit $source_unit] \
        what "unit of the notch frequency, Ceq the series value of Cb2 and Cgs3 (the source sums 1/Cb2 and 1/Cgs3)" \
        where "$notch_paper, Section II.C"]

    # Table 2 gives S21 14.44 dB to 15.76 dB, 3.1 GHz to 10.6 GHz, 8.65 mW and
    # NF 2.7 dB to 3.38 dB. Each average is the mean of the two ends in the
    # reading's own unit.
    set gains [dict create \
        db [list [expr {(14.44 + 15.76) / 2}] "in dB"] \
        ratio [list [expr {(10 ** (14.44 / 10) + 10 ** (15.76 / 10)) / 2}] "as a power ratio"]]
    set factor [expr {(10 ** (2.7 / 10) + 10 ** (3.38 / 10)) / 2}]
    set noises [dict create \
        f [list $factor "the noise factor F"] \
        f_minus_1 [list [expr {$factor - 1}] "the excess noise factor F - 1"] \
        nf_db [list [expr {(2.7 + 3.38) / 2}] "the noise figure in dB"]]
    dict for {gain_key gain} $gains {
        dict for {noise_key noise} $noises {
            lappend rows [dict create name fom_gain_${gain_key}_$noise_key gate 0 unit "" source 33.89 \
                value [formulas::figure_of_merit [lindex $gain 0] 7.5 8.65 [lindex $noise 0]] \
                what "FoM with the average gain [lindex $gain 1] and the average of [lindex $noise 1]" \
                where "$reuse_paper, equation (6) and Table 2"]
        }
    }
    return $rows
}

# JUDGING
proc verifydoc::off {value expected} {
    expr {abs($value - $expected) / abs(double($expected))}
}

proc verifydoc::held {row} {
    variable limit
    expr {[off [dict get $row value] [dict get $row expected]] <= $limit}
}

proc verifydoc::show {value unit} {
    if {[string is double -strict $value]} {
        set value [format %.5g $value]
    }
    string trim "$value $unit"
}

# The printed table and whether every gating row held
proc verifydoc::report {rows} {
    variable limit
    set lines {}
    set failures {}
    set gating 0
    set holding 0
    lappend lines [format "%-26s %-12s %-12s %-8s %-10s %-9s %s" row ours expected off source state document]
    foreach row $rows {
        set name [dict get $row name]
        set unit [dict get $row unit]
        set ours [show [dict get $row value] $unit]
        set source [show [dict get $row source] $unit]
        if {[dict get $row gate]} {
            incr gating
            set expected [show [dict get $row expected] $unit]
            set percent [format %.2f [expr {100 * [off [dict get $row value] [dict get $row expected]]}]]
            if {[held $row]} {
                incr holding
                set state held
            } else {
                set state FAILED
                lappend failures "verify-doc: $name is $ours, $percent% from the expected $expected"
            }
            set percent $percent%
        } else {
            set expected -
            set percent -
            set state compared
        }
        lappend lines [format "%-26s %-12s %-12s %-8s %-10s %-9s %s" \
            $name $ours $expected $percent $source $state [dict get $row where]]
        lappend lines "    [dict get $row what]"
    }
    lappend lines {*}$failures
    lappend lines "verify-doc: $holding of $gating gating rows held within [expr {round(100 * $limit)}]%"
    return [list [join $lines \n] [expr {$holding == $gating}]]
}
