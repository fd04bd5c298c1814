package provide formulas 1.0

namespace eval formulas {
    variable cgs_factor [expr {2.0 / 3.0}]    ;# saturated Cgs over Cox W L
}

# SQUARE LAW
# Drain current in saturation is uCox W (VGS - Vt)^2 / 2L.
proc formulas::width_for_current {current ucox vgs vt length} {
    expr {2.0 * $current * $length / ($ucox * ($vgs - $vt) ** 2)}
}

proc formulas::width_for_capacitance {cgs cox length} {
    variable cgs_factor
    expr {$cgs / ($cgs_factor * $cox * $length)}
}

# RESONANCE
proc formulas::resonance {inductance capacitance} {
    expr {1.0 / (2.0 * acos(-1) * sqrt($inductance * $capacitance))}
}

# FIGURE OF MERIT
# Average gain x bandwidth in GHz / (Pdc in mW x average noise factor)
proc formulas::figure_of_merit {gain bandwidth_ghz pdc_mw noise} {
    expr {$gain * $bandwidth_ghz / ($pdc_mw * $noise)}
}
