package provide fesgate::vtc 1.0

namespace eval vtc {
    variable step 0.001          ;# V, the DC sweeps and the common Vin grid
    variable buffer_points 240   ;# Vout steps of the buffer curve over the supply
    variable coarse_points 60    ;# Vin steps of the first search for the zero, over the supply
    variable fine_points 20      ;# Vin steps inside the coarse bracket
    variable window 2            ;# coarse steps searched either side of the last zero first
}

# BUFFER CURVE
# The buffer's Vin at each Vout is where the current into node in crosses zero, with in and out
# both forced, so that nothing at in has to converge. Node in is the circuit's reference and every
# other node is driven from one shifted source. The body of MN2 is node in, and the kit's models
# join it to the device through body resistors (rbodymod = 1). With in near 0.5 V the current
# through them is the difference of two node voltages over tens of ohms, which scatters by about
# 1e-17 A. With in at 0 V it is exact, and so is the current through the wiring resistors of an
# RC-extracted node in.

# Sources and one instance, with every node set relative to node PREFIX_in. instance holds @IN@,
# @OUT@, @VB@, @VDD@, @VSS@ and @INP@ where its ports go. shift is the DC level of vss against in
# (minus Vin), out is Vout against vss; each may carry an AC magnitude.
proc vtc::referenced {prefix instance supply vb shift out {shift_ac 0} {out_ac 0}} {
    set nodes [dict create @IN@ ${prefix}_in @OUT@ ${prefix}_out @VB@ ${prefix}_vb \
        @VDD@ ${prefix}_vdd @VSS@ ${prefix}_vss @INP@ ${prefix}_inp]
    set text "v${prefix}_in ${prefix}_in 0 0\n"
    append text "v${prefix}_vss ${prefix}_vss 0 dc $shift ac $shift_ac\n"
    append text "v${prefix}_vdd ${prefix}_vdd ${prefix}_vss $supply\n"
    append text "v${prefix}_vb ${prefix}_vb ${prefix}_vss $vb\n"
    append text "v${prefix}_out ${prefix}_out ${prefix}_vss dc $out ac $out_ac\n"
    append text "v${prefix}_inp ${prefix}_inp ${prefix}_vss 0\n"
    append text "[string map $nodes $instance]\n"
    return $text
}

# Control lines that take the buffer curve once for each V_B in vbs, as figures
# PREFIXINDEX_vout_J and so on. The zero is searched on a coarse Vin grid first, over a few steps
# around the last Vout's zero and over the whole supply where it is not there, and then at
# 1 mV over the bracket and one step beyond each end, since the two sweeps round their voltages
# apart, and the two currents that bracket it are printed. reltol is tightened
# first, because at the default of 1e-3 a point of a DC sweep stops iterating with its current
# off by about that fraction, and by a different amount at the first point of a sweep.
proc vtc::buffer_control {prefix supply vbs} {
    variable buffer_points
    variable coarse_points
    variable fine_points
    variable window
    set out_step [expr {double($supply) / $buffer_points}]
    set coarse [expr {double($supply) / $coarse_points}]
    set fine [expr {$coarse / $fine_points}]
    set text "option reltol=1e-9\n"
    set index 0
    foreach vb $vbs {
        set name $prefix$index
        # destroy all first, so that the loop's own vectors sit in the const plot
        append text "destroy all
alter v${prefix}_vb dc = $vb
echo \"${name}_points = [expr {$buffer_points + 1}]\"
let j = 0
let last = -1
while j <= $buffer_points
  let vout_set = j * $out_step
  alter v${prefix}_out dc = vout_set
  let count = 0
  let above = 0
  if last > 0
    let first = last - $window
    if first < 0
      let first = 0
    end
    let final = first + [expr {2 * $window}]
    if final > $coarse_points
      let final = $coarse_points
    end
    let start_at = -first * $coarse
    let stop_at = -final * $coarse
    set start_at = \"\$&start_at\"
    set stop_at = \"\$&stop_at\"
    dc v${prefix}_vss \$start_at \$stop_at -$coarse
    let count = length(i(v${prefix}_in))
    let above = mean(i(v${prefix}_in) gt 0) * count
  end
  if above < 0.5 | above > count - 0.5
    destroy all
    let first = 0
    dc v${prefix}_vss 0 -$supply -$coarse
    let count = length(i(v${prefix}_in))
    let above = mean(i(v${prefix}_in) gt 0) * count
  end
  if above > 0.5 & above < count - 0.5
    let last = first + above
    let shift_low = v(${prefix}_vss)\[above - 1\] + $fine
    let shift_high = v(${prefix}_vss)\[above\] - $fine
    set shift_low = \"\$&shift_low\"
    set shift_high = \"\$&shift_high\"
    destroy all
    dc v${prefix}_vss \$shift_low \$shift_high -$fine
    let count = length(i(v${prefix}_in))
    let above = mean(i(v${prefix}_in) gt 0) * count
    if above > 0.5 & above < count - 0.5
      let vin_low = -v(${prefix}_vss)\[above - 1\]
      let vin_high = -v(${prefix}_vss)\[above\]
      let current_low = i(v${prefix}_in)\[above - 1\]
      let current_high = i(v${prefix}_in)\[above\]
      echo \"${name}_found_\$&j = 1\"
      echo \"${name}_vin_low_\$&j = \$&vin_low\"
      echo \"${name}_vin_high_\$&j = \$&vin_high\"
      echo \"${name}_current_low_\$&j = \$&current_low\"
      echo \"${name}_current_high_\$&j = \$&current_high\"
    else
      echo \"${name}_found_\$&j = -1\"
    end
  else
    echo \"${name}_found_\$&j = 0\"
  end
  echo \"${name}_vout_\$&j = \$&vout_set\"
  destroy all
  let j = j + 1
end
"
        incr index
    }
    return $text
}

# The curve {Vout Vin} of one V_B from the figures. Vout points whose zero lies outside 0 to VDD
# are left out at either end, but never inside the curve. A zero at exactly 0 V counts as outside
# and one at exactly VDD as inside, since the search counts the points where current flows in.
proc vtc::buffer_curve {figures name corner} {
    if {![dict exists $figures ${name}_points]} {
        error "vtc: figure ${name}_points is missing from the buffer sweep at $corner"
    }
    set curve {}
    set ended 0
    for {set j 0} {$j < int([dict get $figures ${name}_points])} {incr j} {
        foreach key [list ${name}_found_$j ${name}_vout_$j] {
            if {![dict exists $figures $key]} {
                error "vtc: figure $key is missing from the buffer sweep at $corner"
            }
        }
        set vout [dict get $figures ${name}_vout_$j]
        set found [dict get $figures ${name}_found_$j]
        if {$found == -1} {
            error "vtc: the buffer current at $corner changes sign in the coarse search but not in the fine one at Vout = [format %.3f $vout] V"
        }
        if {!$found} {
            if {[llength $curve] > 0} {set ended 1}
            continue
        }
        if {$ended} {
            error "vtc: the buffer current at $corner has a zero inside 0 to VDD at Vout = [format %.3f $vout] V\
                but none at a lower Vout where it had one before"
        }
        set values {}
        foreach part {vin_low vin_high current_low current_high} {
            set key ${name}_${part}_$j
            if {![dict exists $figures $key]} {
                error "vtc: figure $key is missing from the buffer sweep at $corner"
            }
            lappend values [dict get $figures $key]
        }
        lassign $values low high above below
        if {!($above > 0) || $below > 0 || !($high > $low)} {
            error "vtc: the buffer current at $corner does not fall through zero between\
                [format %.4f $low] and [format %.4f $high] V at Vout = [format %.3f $vout] V"
        }
        lappend curve [list $vout [expr {$low + ($high - $low) * $above / ($above - $below)}]]
    }
    return $curve
}

# The inverter curve {Vin Vout} printed as swept_K and NAME_K
proc vtc::inverter_curve {figures corner {name inverter}} {
    if {![dict exists $figures points]} {
        error "vtc: figure points is missing from the inverter sweep at $corner"
    }
    set curve {}
    for {set k 0} {$k < int([dict get $figures points])} {incr k} {
        foreach key [list swept_$k ${name}_$k] {
            if {![dict exists $figures $key]} {
                error "vtc: figure $key is missing from the inverter sweep at $corner"
            }
        }
        lappend curve [list [dict get $figures swept_$k] [dict get $figures ${name}_$k]]
    }
    return $curve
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
    if {$x == $x1} {
        return $y1
    }
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / double($x1 - $x0)}]
}

# The values of a curve at rising points xs, as value_at gives each, in one walk along the curve
proc vtc::values_on {curve xs} {
    set last [expr {[llength $curve] - 1}]
    set low 0
    set values {}
    foreach x $xs {
        while {$low < $last - 1 && [lindex $curve [expr {$low + 1}] 0] <= $x} {
            incr low
        }
        lassign [lindex $curve $low] x0 y0
        lassign [lindex $curve [expr {$low + 1}]] x1 y1
        if {$x == $x1} {
            lappend values $y1
        } else {
            lappend values [expr {$y0 + ($y1 - $y0) * ($x - $x0) / double($x1 - $x0)}]
        }
    }
    return $values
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
    set points {}
    for {set k $first} {$k <= $last} {incr k} {
        lappend points [expr {$k * $step}]
    }
    set grid {}
    foreach v $points a [values_on $inverter $points] b [values_on $inverse $points] {
        lappend grid [list $v [expr {$a - $b}]]
    }

    set crossings {}
    foreach bracket [brackets $grid] {
        lassign $bracket kind k
        if {$kind eq "zero"} {
            set x [lindex $grid $k 0]
            lappend crossings [dict create vin $x other $x]
        } else {
            lappend crossings [crossing $grid $k]
        }
    }
    if {[llength $crossings] == 0} {
        error "vtc: the inverter and buffer curves do not cross at $corner"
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
    # Vout from the buffer curve, which is nearly straight where the inverter curve is steep
    set vin [dict get $best vin]
    return [dict create vin $vin vout [value_at $inverse $vin] \
        other [dict get $best other] brackets [llength $crossings] crossings $crossings]
}

# Every crossing of d = 0 on the grid, as {pair k} for a sign change from k to k + 1 or {zero k}
# for a grid point where d is zero. A run of zeros counts once, at its middle, and only where d
# has opposite signs on its two sides or the run touches an end of the grid. A touch is no
# crossing.
proc vtc::brackets {grid} {
    set count [llength $grid]
    set brackets {}
    set k 0
    while {$k < $count} {
        set d [lindex $grid $k 1]
        if {$d == 0.0} {
            set last $k
            while {$last + 1 < $count && [lindex $grid [expr {$last + 1}] 1] == 0.0} {
                incr last
            }
            set before [expr {$k > 0 ? [lindex $grid [expr {$k - 1}] 1] : 0.0}]
            set after [expr {$last + 1 < $count ? [lindex $grid [expr {$last + 1}] 1] : 0.0}]
            if {$before == 0.0 || $after == 0.0 || ($before < 0) != ($after < 0)} {
                lappend brackets [list zero [expr {($k + $last) / 2}]]
            }
            set k [expr {$last + 1}]
            continue
        }
        if {$k + 1 < $count} {
            set next [lindex $grid [expr {$k + 1}] 1]
            if {$next != 0.0 && ($d < 0) != ($next < 0)} {
                lappend brackets [list pair $k]
            }
        }
        incr k
    }
    return $brackets
}

# The root of the quadratic through the three samples nearest the bracket [k, k+1]. The inner
# root lies in the bracket; the other root is kept for the report.
proc vtc::crossing {grid k} {
    set count [llength $grid]
    lassign [lindex $grid $k] x0 d0
    lassign [lindex $grid [expr {$k + 1}]] x1 d1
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
