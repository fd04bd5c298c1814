package provide nodal 1.0

namespace eval nodal {
    variable field_counts {R 5 C 5 L 5 G 7 Y 5}
    variable smallest_pivot 1e-300
}

proc nodal::refuse {message} {
    return -code error -errorcode {NODAL REFUSED} "nodal: $message"
}

proc nodal::finite {value} {
    expr {[string is double -strict $value] && [string trim $value] eq $value
        && $value == $value && abs($value) < Inf}
}

# COMPLEX ARITHMETIC
# A complex number is the list {re im}.
proc nodal::add {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}

proc nodal::sub {a b} {
    list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]
}

proc nodal::mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc nodal::div {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]
}

proc nodal::inverse {a} {
    div {1.0 0.0} $a
}

proc nodal::scale {a factor} {
    list [expr {[lindex $a 0] * $factor}] [expr {[lindex $a 1] * $factor}]
}

proc nodal::magnitude {a} {
    expr {hypot([lindex $a 0], [lindex $a 1])}
}

proc nodal::db {s} {
    expr {20.0 * log10([magnitude $s])}
}

# MATRICES
# A matrix is a list of rows of complex numbers.
proc nodal::submatrix {matrix rows columns} {
    lmap i $rows {
        lmap j $columns {lindex $matrix $i $j}
    }
}

proc nodal::multiply {a b} {
    set width [llength [lindex $b 0]]
    lmap row $a {
        set product {}
        for {set j 0} {$j < $width} {incr j} {
            set sum {0.0 0.0}
            foreach entry $row b_row $b {
                set sum [add $sum [mul $entry [lindex $b_row $j]]]
            }
            lappend product $sum
        }
        set product
    }
}

proc nodal::difference {a b} {
    lmap a_row $a b_row $b {
        lmap x $a_row y $b_row {sub $x $y}
    }
}

# Solves A X = B for every column of B at once, by Gaussian elimination with
# partial pivoting.
proc nodal::solve {a b f} {
    variable smallest_pivot
    set size [llength $a]
    set rows [lmap a_row $a b_row $b {list {*}$a_row {*}$b_row}]
    set width [llength [lindex $rows 0]]

    # Elimination
    for {set k 0} {$k < $size} {incr k} {
        set pivot $k
        set largest [magnitude [lindex $rows $k $k]]
        for {set i [expr {$k + 1}]} {$i < $size} {incr i} {
            set candidate [magnitude [lindex $rows $i $k]]
            if {$candidate > $largest} {
                set pivot $i
                set largest $candidate
            }
        }
        if {!($largest >= $smallest_pivot && $largest < Inf)} {
            return -code error -errorcode {NODAL SINGULAR} \
                "nodal: the matrix is singular at [format %g $f] Hz"
        }
        if {$pivot != $k} {
            set swapped [lindex $rows $pivot]
            lset rows $pivot [lindex $rows $k]
            lset rows $k $swapped
        }

        for {set i [expr {$k + 1}]} {$i < $size} {incr i} {
            set factor [div [lindex $rows $i $k] [lindex $rows $k $k]]
            for {set j $k} {$j < $width} {incr j} {
                lset rows $i $j [sub [lindex $rows $i $j] [mul $factor [lindex $rows $k $j]]]
            }
        }
    }

    # Back substitution
    set solution [lrepeat $size {}]
    for {set i [expr {$size - 1}]} {$i >= 0} {incr i -1} {
        set row {}
        for {set j $size} {$j < $width} {incr j} {
            set sum [lindex $rows $i $j]
            for {set k [expr {$i + 1}]} {$k < $size} {incr k} {
                set sum [sub $sum [mul [lindex $rows $i $k] [lindex $solution $k [expr {$j - $size}]]]]
            }
            lappend row [div $sum [lindex $rows $i $i]]
        }
        lset solution $i $row
    }
    return $solution
}

# ELEMENTS
# Refuses a malformed element and returns the nodes it touches.
proc nodal::check {element} {
    variable field_counts
    if {![string is list $element]} {
        refuse "element '$element' is not a list"
    }
    lassign $element kind name
    if {![regexp {^\S+$} $name]} {
        refuse "element '$element' has no name"
    }
    if {![dict exists $field_counts $kind]} {
        refuse "element '$name' is of unknown kind '$kind'"
    }
    set count [dict get $field_counts $kind]
    if {[llength $element] != $count} {
        refuse "element '$name' has [llength $element] fields, and kind $kind has $count"
    }

    set value [lindex $element end]
    set nodes [lrange $element 2 end-1]
    foreach node $nodes {
        if {![regexp {^\S+$} $node]} {
            refuse "element '$name' has a node named '$node'"
        }
    }
    if {$kind eq "Y"} {
        if {![string is list $value] || [llength $value] != 2
                || ![finite [lindex $value 0]] || ![finite [lindex $value 1]]} {
            refuse "element '$name' has admittance '$value', not a pair of finite numbers"
        }
    } elseif {![finite $value]} {
        refuse "element '$name' has value '$value', not a finite number"
    } elseif {$kind in {R C L} && $value <= 0} {
        refuse "element '$name' has value $value, not above zero"
    }

    foreach {plus minus} $nodes {
        if {$plus eq $minus} {
            refuse "element '$name' connects node '$plus' to itself"
        }
    }
    return $nodes
}

proc nodal::element_admittance {kind value f} {
    set omega [expr {2.0 * acos(-1) * $f}]
    switch -- $kind {
        R {list [expr {1.0 / $value}] 0.0}
        C {list 0.0 [expr {$omega * $value}]}
        L {list 0.0 [expr {-1.0 / ($omega * $value)}]}
        Y {list [expr {double([lindex $value 0])}] [expr {double([lindex $value 1])}]}
    }
}

# NETWORK
# The Y matrix over every node but ground, with the nodes in the order they
# first appear.
proc nodal::assemble {network f} {
    set index [dict create]
    set names [dict create]
    set entries {}
    foreach element $network {
        set nodes [check $element]
        lassign $element kind name
        if {[dict exists $names $name]} {
            refuse "element name '$name' is given twice"
        }
        dict set names $name {}
        foreach node $nodes {
            if {$node ne "0" && ![dict exists $index $node]} {
                dict set index $node [dict size $index]
            }
        }

        # Stamps as row node, column node, admittance
        if {$kind eq "G"} {
            lassign $nodes out_plus out_minus control_plus control_minus
            set gm [list [expr {double([lindex $element end])}] 0.0]
            set minus [scale $gm -1.0]
            lappend entries $out_plus $control_plus $gm $out_plus $control_minus $minus \
                $out_minus $control_plus $minus $out_minus $control_minus $gm
        } else {
            lassign $nodes plus minus
            set y [element_admittance $kind [lindex $element end] $f]
            set y_minus [scale $y -1.0]
            lappend entries $plus $plus $y $minus $minus $y $plus $minus $y_minus $minus $plus $y_minus
        }
    }

    set size [dict size $index]
    set matrix [lrepeat $size [lrepeat $size {0.0 0.0}]]
    foreach {row_node column_node y} $entries {
        if {$row_node eq "0" || $column_node eq "0"} {
            continue
        }
        set i [dict get $index $row_node]
        set j [dict get $index $column_node]
        lset matrix $i $j [add [lindex $matrix $i $j] $y]
    }
    list [dict keys $index] $matrix
}

# PORTS
proc nodal::admittance {network f nodes} {
    if {![finite $f] || $f <= 0} {
        refuse "frequency '$f' is not a number of hertz above zero"
    }
    lassign [assemble $network $f] all matrix

    # Port indices
    if {![llength $nodes]} {
        refuse "no port node is given"
    }
    set ports {}
    foreach node $nodes {
        set i [lsearch -exact $all $node]
        if {$node eq "0"} {
            refuse "port node 0 is ground, the reference of every port"
        }
        if {$i < 0} {
            refuse "port node '$node' is touched by no element"
        }
        if {$i in $ports} {
            refuse "port node '$node' is given twice"
        }
        lappend ports $i
    }
    set inner {}
    for {set i 0} {$i < [llength $all]} {incr i} {
        if {$i ni $ports} {
            lappend inner $i
        }
    }

    # Kron reduction
    set y_ports [submatrix $matrix $ports $ports]
    if {![llength $inner]} {
        return $y_ports
    }
    set coupling [solve [submatrix $matrix $inner $inner] [submatrix $matrix $inner $ports] $f]
    difference $y_ports [multiply [submatrix $matrix $ports $inner] $coupling]
}

# S = (I - z0 Y)(I + z0 Y)^-1, and the two factors commute, so S is solved
# from (I + z0 Y) S = I - z0 Y.
proc nodal::sparameters {network f ports z0} {
    if {![finite $z0] || $z0 <= 0} {
        refuse "reference impedance '$z0' is not a number of ohms above zero"
    }
    set y [admittance $network $f $ports]

    set size [llength $y]
    set plus {}
    set minus {}
    for {set i 0} {$i < $size} {incr i} {
        set plus_row {}
        set minus_row {}
        for {set j 0} {$j < $size} {incr j} {
            set identity [expr {$i == $j ? {1.0 0.0} : {0.0 0.0}}]
            set term [scale [lindex $y $i $j] $z0]
            lappend plus_row [add $identity $term]
            lappend minus_row [sub $identity $term]
        }
        lappend plus $plus_row
        lappend minus $minus_row
    }
    solve $plus $minus $f
}

# STABILITY
proc nodal::rollett {s} {
    if {[llength $s] != 2 || [llength [lindex $s 0]] != 2 || [llength [lindex $s 1]] != 2} {
        refuse "Rollett K needs a 2x2 S-matrix, not '$s'"
    }
    foreach entry [concat {*}$s] {
        if {[llength $entry] != 2 || ![finite [lindex $entry 0]] || ![finite [lindex $entry 1]]} {
            refuse "S-parameter '$entry' is not a pair of finite numbers"
        }
    }
    lassign $s first second
    lassign $first s11 s12
    lassign $second s21 s22

    set delta [magnitude [sub [mul $s11 $s22] [mul $s12 $s21]]]
    set loop [magnitude [mul $s12 $s21]]
    if {$loop == 0} {
        refuse "Rollett K is undefined for a unilateral two-port (S12 S21 = 0)"
    }
    set k [expr {(1.0 - [magnitude $s11] ** 2 - [magnitude $s22] ** 2 + $delta ** 2) / (2.0 * $loop)}]
    list $k $delta
}
