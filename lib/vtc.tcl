package provide fesgate::vtc 1.0

namespace eval vtc {
    variable step 0.001   ;# V, the DC sweeps and the common Vin grid
}

# CURVES
# A curve is a list of {x y} points with x rising. Both sweeps are checked before use, since a
# short, empty or garbled sweep would otherwise give a crossing that looks real.
proc vtc::check_curve {curve what corner} {
    if {[llength $curve] < 3} {
        error "vtc: the $what sweep at $corner has [llength $curve] points"
    }
    set previous ""
    foreach point $curve {
        if {[llength $point] != 2} {
            error "vtc: the $what sweep at $corner holds '$point', not a point"
        }
        foreach value $point {
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "vtc: the $what sweep at $corner holds '$value', not a number"
            }
        }
        if {$previous ne "" && [lindex $point 0] <= $previous} {
            error "vtc: the $what sweep at $corner does not rise in its swept voltage"
        }
        set previous [lindex $point 0]
    }
}

# Linear value of a curve at x, which must lie inside it
proc vtc::value_at {curve x} {
    set low 0
    set high [expr {[llength $curve] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $curve $middle 0] <= $x} {
            set low $middle
        } else {
            set high $middle
        }
    }
    lassign [lindex $curve $low] x0 y0
    lassign [lindex $curve $high] x1 y1
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / double($x1 - $x0)}]
}

# SOLVER
# inverter: {Vin Vout} with Vin forced. buffer: {Vout Vin} with Vout forced, which must be
# monotonic so that it can be read as Vout over Vin. Returns a dict with the crossing taken
# (vin, vout), the other root of its quadratic, and every bracket found.
proc vtc::solve {inverter buffer supply corner} {
    variable step
    check_curve $inverter inverter $corner
    check_curve $buffer buffer $corner

    # Buffer read the other way round
    set direction 0
    set previous ""
    foreach point $buffer {
        lassign $point vout vin
        if {$previous ne ""} {
            set sign [expr {$vin > $previous ? 1 : ($vin < $previous ? -1 : 0)}]
            if {$sign == 0 || ($direction != 0 && $sign != $direction)} {
                error "vtc: the buffer curve at $corner is not monotonic near Vout = [format %.3f $vout] V"
            }
            set direction $sign
        }
        set previous $vin
    }
    set inverse {}
    foreach point $buffer {
        lappend inverse [list [lindex $point 1] [lindex $point 0]]
    }
    if {$direction < 0} {
        set inverse [lreverse $inverse]
    }

    # Common Vin grid over both curves
    set low [expr {max([lindex $inverter 0 0], [lindex $inverse 0 0])}]
    set high [expr {min([lindex $inverter end 0], [lindex $inverse end 0])}]
    set first [expr {int(ceil($low / $step - 1e-9))}]
    set last [expr {int(floor($high / $step + 1e-9))}]
    if {$last - $first < 2} {
        error "vtc: the two curves at $corner share no range of Vin"
    }
    set grid {}
    for {set k $first} {$k <= $last} {incr k} {
        set v [expr {$k * $step}]
        lappend grid [list $v [expr {[value_at $inverter $v] - [value_at $inverse $v]}]]
    }

    # Brackets
    set brackets {}
    for {set k 0} {$k < [llength $grid] - 1} {incr k} {
        set d0 [lindex $grid $k 1]
        set d1 [lindex $grid [expr {$k + 1}] 1]
        if {$d0 == 0.0 || ($d0 < 0) != ($d1 < 0) && $d1 != 0.0} {
            lappend brackets $k
        }
    }
    if {[llength $brackets] == 0} {
        error "vtc: the inverter and buffer curves do not cross at $corner"
    }

    set crossings {}
    foreach k $brackets {
        lappend crossings [crossing $grid $k]
    }
    set centre [expr {$supply / 2.0}]
    set best ""
    foreach crossing $crossings {
        set distance [expr {abs([dict get $crossing vin] - $centre)}]
        if {$best eq "" || $distance < $best_distance} {
            set best $crossing
            set best_distance $distance
        }
    }
    set vin [dict get $best vin]
    return [dict create vin $vin vout [value_at $inverter $vin] \
        other [dict get $best other] brackets [llength $brackets] crossings $crossings]
}

# The root of the quadratic through the three samples nearest the bracket [k, k+1]. The inner
# root lies in the bracket; the other root is kept for the report.
proc vtc::crossing {grid k} {
    set count [llength $grid]
    lassign [lindex $grid $k] x0 d0
    lassign [lindex $grid [expr {$k + 1}]] x1 d1
    if {$d0 == 0.0} {
        return [dict create vin $x0 other $x0]
    }
    set linear [expr {$x0 - $d0 * ($x1 - $x0) / ($d1 - $d0)}]
    if {$k == 0} {
        set third [expr {$k + 2}]
    } elseif {$k + 2 >= $count} {
        set third [expr {$k - 1}]
    } elseif {abs([lindex $grid [expr {$k - 1}] 0] - $linear) <= abs([lindex $grid [expr {$k + 2}] 0] - $linear)} {
        set third [expr {$k - 1}]
    } else {
        set third [expr {$k + 2}]
    }
    if {$third < 0 || $third >= $count} {
        return [dict create vin $linear other $linear]
    }
    lassign [lindex $grid $third] x2 d2

    # Newton form about x0
    set slope01 [expr {($d1 - $d0) / ($x1 - $x0)}]
    set slope12 [expr {($d2 - $d1) / ($x2 - $x1)}]
    set a [expr {($slope12 - $slope01) / ($x2 - $x0)}]
    set b [expr {$slope01 - $a * ($x0 + $x1)}]
    set c [expr {$d0 - $a * $x0 * $x0 - $b * $x0}]
    if {abs($a) < 1e-12 * max(abs($b), 1e-30)} {
        return [dict create vin $linear other $linear]
    }
    set discriminant [expr {$b * $b - 4 * $a * $c}]
    if {$discriminant < 0} {
        return [dict create vin $linear other $linear]
    }
    set root [expr {sqrt($discriminant)}]
    set q [expr {-0.5 * ($b + ($b < 0 ? -$root : $root))}]
    set roots [list [expr {$q / $a}] [expr {$c / $q}]]
    set inside {}
    set outside {}
    foreach r $roots {
        if {$r >= min($x0, $x1) - 1e-12 && $r <= max($x0, $x1) + 1e-12} {
            lappend inside $r
        } else {
            lappend outside $r
        }
    }
    if {[llength $inside] == 0} {
        return [dict create vin $linear other $linear]
    }
    set inner [lindex $inside 0]
    set other [expr {[llength $outside] > 0 ? [lindex $outside 0] : [lindex $inside end]}]
    return [dict create vin $inner other $other]
}
