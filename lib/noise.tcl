package provide fesgate::noise 1.0

# INVERTER FOR NOISE
namespace eval sizing {
    variable noise_lengths {4.0 8.0 12.0 16.0}      ;# um, MN1 and MP1
    variable noise_ratios {0.42 0.84 1.26 1.68 2.1 2.52} ;# W/L of MP1
    variable noise_share 0.3                        ;# W/L of MN1 against MP1's
    variable noise_points 20                        ;# a decade, from the band's lower edge to its upper
}

# Every point of the sweep as label {changes}, MP1 at each length and W/L and MN1 at the same length
# and noise_share of MP1's W/L
proc sizing::noise_candidates {sizes} {
    variable noise_lengths
    variable noise_ratios
    variable noise_share
    set changes [device_sizes $sizes]
    set result {}
    foreach length $noise_lengths {
        foreach ratio $noise_ratios {
            set label [noise_label $length $ratio]
            set mp1_w [expr {round(100.0 * $ratio * $length) / 100.0}]
            set mn1_w [expr {max($::sizing::min_w, round(100.0 * $noise_share * $ratio * $length) / 100.0)}]
            set length [size_text $length]
            dict set changes mp1 [list [size_text $mp1_w] $length]
            dict set changes mn1 [list [size_text $mn1_w] $length]
            lappend result $label $changes
        }
    }
    return $result
}

# A size in um as sizing.tcl writes it, with at least one decimal place
proc sizing::size_text {value} {
    set text [format %g $value]
    return [expr {[string first . $text] < 0 ? "$text.0" : $text}]
}

proc sizing::noise_label {length ratio} {
    return "l[string map {. p} [format %g $length]]_r[string map {. p} [format %g $ratio]]"
}

# One deck a corner: every point a copy of the amplifier with its own supply and source. The .op
# prints the supply current, the .ac the band, and a .noise of each copy the input-referred noise
# integrated over the band and its density at both edges.
proc sizing::noise_deck {corner core_text top_text candidates units vb band supply load} {
    variable noise_points
    lassign $band low high
    set text [deck_header "inverter noise sweep" $corner]
    foreach {label changes} $candidates {
        append text [core_with $core_text core_$label $changes]\n
        append text [top_with $top_text top_$label core_$label $units]\n
        append text "x$label inp_$label out_$label vb vdd_$label 0 top_$label\ncload_$label out_$label 0 $load\n"
        append text "vdd_$label vdd_$label 0 $supply\nvinp_$label inp_$label 0 dc 0 ac 1\n"
        append text [junction_element $label $changes x$label.in out_$label vdd_$label]
    }
    append text "vb vb 0 $vb\n\n.control\nop\n"
    foreach {label changes} $candidates {
        append text "let value = -i(vdd_$label)\necho \"${label}_idd = \$&value\"\n"
    }
    append text "ac dec $::sizing::ac_points $::sizing::ac_start $::sizing::ac_stop\n"
    foreach {label changes} $candidates {
        append text [band_control out_$label $label]
    }
    append text "destroy all\n"
    foreach {label changes} $candidates {
        append text "noise v(out_$label) vinp_$label dec $noise_points $low $high 1\n"
        append text "let value = inoise_total\necho \"${label}_noise = \$&value\"\n"
        append text "setplot previous\n"
        append text "let value = inoise_spectrum\[0\]\necho \"${label}_density_low = \$&value\"\n"
        append text "let value = inoise_spectrum\[length(inoise_spectrum) - 1\]\necho \"${label}_density_high = \$&value\"\n"
        append text "destroy all\n"
    }
    append text ".endc\n.end\n"
    return $text
}

# Copies of the limits of the rows that the inverter sets, from signoff/pfga_spike.limits.toml. A test
# holds them equal to that file.
namespace eval sizing {
    variable supply_limit 5e-6          ;# A, the supply_current row
    variable area_limit 40000           ;# um2, the area row (stretch)
    variable supply_margin 0.8          ;# of the supply row, since step 2 then sets the width of MN1
    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19
}

# Noise efficiency factor of v_rms (V) over a band of bw Hz at a supply current idd (A) and a
# temperature in C: v_rms sqrt(2 I_DD / (pi U_T 4kT BW))
proc sizing::nef {v_rms idd celsius bw} {
    variable boltzmann
    variable charge
    foreach {name value} [list v_rms $v_rms idd $idd bw $bw] {
        if {![string is double -strict $value] || !($value > 0)} {
            error "sizing: $name '$value' is not a positive number"
        }
    }
    if {![string is double -strict $celsius] || $celsius <= -273.15} {
        error "sizing: temperature '$celsius' C is not above absolute zero"
    }
    set kt [expr {$boltzmann * ($celsius + 273.15)}]
    return [expr {$v_rms * sqrt(2.0 * $idd / (acos(-1) * ($kt / $charge) * 4.0 * $kt * $bw))}]
}

# Width times height of the SIZE line of a LEF file, in um2
proc sizing::lef_area {path} {
    if {![file isfile $path]} {
        error "sizing: there is no LEF file $path"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    set sizes [regexp -all -inline -line {^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;\s*$} $text]
    if {[llength $sizes] != 3} {
        error "sizing: $path holds [expr {[llength $sizes] / 3}] SIZE lines of the form SIZE W BY H ;, not one"
    }
    lassign $sizes - width height
    if {![string is double -strict $width] || ![string is double -strict $height] || !($width > 0) || !($height > 0)} {
        error "sizing: the SIZE line of $path is not two positive numbers"
    }
    return [expr {$width * $height}]
}

# The figures of the sweep, as label to a dict: idd, noise and the band (gain as the .ac peak, fh)
# at every corner, THD at the corner of thd_corner, area of the drawn layout, and the rows each
# point misses
proc sizing::noise_sweep {spec sizes core_text top_text folder {thd_corner fs_85}} {
    set corners [dict get $spec corners]
    if {$thd_corner ni $corners} {
        error "sizing: the noise sweep holds THD at $thd_corner, which is not a corner of the spec"
    }
    set supply [dict get $spec supply]
    set load [dict get $spec load]
    set seed [dict get $spec seed]
    set tone [dict get $spec tone]
    set units [units_of $sizes]
    set vb [dict get $sizes vb]
    set candidates [noise_candidates $sizes]

    # Supply, band and noise at every corner, and THD at thd_corner, a few copies to a deck
    set jobs {}
    foreach corner $corners {
        lappend jobs [list $corner [file join $folder $corner] \
            [noise_deck $corner $core_text $top_text $candidates $units $vb [dict get $spec band] $supply $load] $seed {}]
    }
    set copies [lmap {label changes} $candidates {dict create label $label core $changes units $units vb $vb}]
    set group 0
    for {set first 0} {$first < [llength $copies]} {incr first 4} {
        lappend jobs [list thd$group [file join $folder thd $group] \
            [thd_deck [cap_header "noise sweep THD" $thd_corner nom] $core_text $top_text \
                [lrange $copies $first [expr {$first + 3}]] [list $tone] $supply $load 0] $seed {}]
        incr group
    }
    set figures [pool::run $jobs]
    set thd [dict create]
    for {set k 0} {$k < $group} {incr k} {
        set thd [dict merge $thd [dict get $figures thd$k]]
    }

    # Each point drawn, for its area
    set result [dict create]
    foreach {label changes} $candidates {
        set drawn $sizes
        foreach device {mn1 mp1} {
            lassign [dict get $changes $device] w l
            dict set drawn ${device}_w $w
            dict set drawn ${device}_l $l
        }
        set place [file join $folder layout $label]
        file mkdir $place
        layout::build $::sizing::root $drawn [dict get $spec name] $place
        set values [dict create changes $changes thd_corner $thd_corner \
            area [lef_area [file join $place [dict get $spec name].lef]] \
            thd [dict get [thd_figures $thd $label $tone $thd_corner] thd]]
        foreach corner $corners {
            dict set values $corner [noise_figures [dict get $figures $corner] $label $corner]
        }
        dict set values misses [noise_misses $spec $values]
        dict set result $label $values
    }
    return $result
}

# The figures of one point in the run of one corner. A missing figure, or noise that is not a
# positive number, is an error.
proc sizing::noise_figures {run label corner} {
    set values [dict create]
    foreach figure {idd noise density_low density_high peak fh} {
        if {![dict exists $run ${label}_$figure]} {
            error "sizing: figure ${label}_$figure is missing from the noise sweep at $corner"
        }
        dict set values $figure [dict get $run ${label}_$figure]
    }
    if {![string is double -strict [dict get $values noise]] || !([dict get $values noise] > 0)} {
        error "sizing: the noise of $label at $corner is not a positive number"
    }
    return $values
}

# The rows a point misses, each as {row value corner}
proc sizing::noise_misses {spec values} {
    variable supply_limit
    variable supply_margin
    variable area_limit
    variable thd_limit
    variable thd_margin
    lassign [dict get $spec gain] gain_low gain_high
    set high_edge [lindex [dict get $spec band] 1]
    set misses {}
    foreach corner [dict get $spec corners] {
        set idd [dict get $values $corner idd]
        set gain [dict get $values $corner peak]
        set fh [dict get $values $corner fh]
        if {$gain < $gain_low || $gain > $gain_high} {lappend misses [list gain $gain $corner]}
        if {$fh < $high_edge} {lappend misses [list f_high $fh $corner]}
        if {$idd > $supply_margin * $supply_limit} {lappend misses [list supply_current $idd $corner]}
    }
    if {[dict get $values thd] > $thd_margin * $thd_limit} {lappend misses [list thd [dict get $values thd] [dict get $values thd_corner]]}
    if {[dict get $values area] > $area_limit} {lappend misses [list area [dict get $values area] ""]}
    return $misses
}

# The worst of one figure over the corners as {value corner}, the greatest where sense is max
proc sizing::noise_worst {values corners figure sense} {
    set worst ""
    foreach corner $corners {
        set value [dict get $values $corner $figure]
        if {$worst eq "" || ($sense eq "max" ? $value > [lindex $worst 0] : $value < [lindex $worst 0])} {
            set worst [list $value $corner]
        }
    }
    return $worst
}

# The point with the lowest noise at corner among those that miss no row, or "" where none is
proc sizing::noise_choose {points corner} {
    set best ""
    dict for {label values} $points {
        if {[llength [dict get $values misses]] > 0} continue
        set noise [dict get $values $corner noise]
        if {$best eq "" || $noise < $held} {
            set best $label
            set held $noise
        }
    }
    return $best
}

# REPORT
proc sizing::noise_report {spec sizes points taken corner again} {
    variable supply_limit
    variable supply_margin
    variable area_limit
    variable thd_limit
    variable thd_margin
    variable noise_lengths
    variable noise_ratios
    variable noise_share
    lassign [dict get $spec band] low high
    set corners [dict get $spec corners]
    set celsius [lindex [sim::corner $corner] 1]
    set thd_corner [dict get [lindex [dict values $points] 0] thd_corner]
    set text "The inverter is self-biased at its switching point, so its current follows from the sizes of MN1\
and MP1. Once steps 2 to 4 have settled, MP1 is swept over the lengths [join $noise_lengths {, }] um and\
W/L of [join $noise_ratios {, }], with MN1 at the same length and [format %g $noise_share] of MP1's W/L and\
the rest of the design as it stands. The sweep sets MP1 and the length of both devices, and step 2 sets\
the width of MN1 for the bias. Each point is run on the schematic at every corner with an .op, an .ac\
and a .noise referred to the input source from $low to $high Hz, with MN2's p-well junction at\
[dict get $::sizing::junction leak] times the card of record as in every sizing deck, and the point's\
levelled THD at $thd_corner. Each point is drawn by the layout generator for its area. NEF is\
V_rms sqrt(2 I_DD / (pi U_T 4kT BW)) at $corner with BW = [expr {$high - $low}] Hz. A point must keep the gain\
([join [dict get $spec gain] { to }] dB, as the .ac peak) and f_H (at least $high Hz) at every corner, the supply current\
at every corner within [format %g $supply_margin] of the supply row's [format %g [expr {1e6 * $supply_limit}]] uA,\
because step 2 then sets the width of MN1, THD at $thd_corner within [format %g $thd_margin] of the\
[format %g $thd_limit] % limit as in step 4, and the layout within the area row's [format %g $area_limit] um2. Of the\
points that meet all of these, the one with the lowest noise at $corner is taken.\n\n"
    append text "| L (um) | MP1 W/L | MN1 W (um) | MP1 W (um) | gate area (um2) | worst supply (uA) | noise at $corner (uVrms) | worst noise (uVrms) | NEF at $corner | gain (dB) | least f_H (kHz) | THD at $thd_corner (%) | layout (um2) | misses |\n"
    append text "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|\n"
    dict for {label values} $points {
        lassign [dict get $values changes mn1] mn1_w mn1_l
        lassign [dict get $values changes mp1] mp1_w mp1_l
        lassign [noise_worst $values $corners idd max] idd idd_at
        lassign [noise_worst $values $corners noise max] noise noise_at
        lassign [noise_worst $values $corners peak min] gain_low gain_low_at
        lassign [noise_worst $values $corners peak max] gain_high gain_high_at
        lassign [noise_worst $values $corners fh min] fh fh_at
        set typical [dict get $values $corner noise]
        set misses [lmap miss [dict get $values misses] {lindex $miss 0}]
        set row "| $mp1_l | [format %.2f [expr {$mp1_w / $mp1_l}]] | $mn1_w | $mp1_w |\
[format %.0f [expr {$mn1_w * $mn1_l + $mp1_w * $mp1_l}]] | [format %.3f [expr {1e6 * $idd}]] ($idd_at) |\
[format %.2f [expr {1e6 * $typical}]] | [format %.2f [expr {1e6 * $noise}]] ($noise_at) |\
[format %.2f [nef $typical [dict get $values $corner idd] $celsius [expr {$high - $low}]]] |\
[format %.2f $gain_low] to [format %.2f $gain_high] | [format %.1f [expr {$fh / 1000}]] ($fh_at) |\
[format %.3f [dict get $values thd]] | [format %.0f [dict get $values area]] |\
[expr {[llength $misses] ? [join [lsort -unique $misses] {, }] : "none"}]"
        if {$label eq $taken} {append row ", taken"}
        append text "$row |\n"
    }
    if {$taken eq ""} {
        append text "\nNo point meets every row, so the inverter of sizing.tcl stands.\n"
        return $text
    }
    set values [dict get $points $taken]
    lassign [dict get $values changes mn1] mn1_w mn1_l
    lassign [dict get $values changes mp1] mp1_w mp1_l
    append text "\nThe point taken has MP1 at $mp1_w/$mp1_l um, with MN1 at $mn1_w/$mn1_l um in the sweep, and\
[format %.2f [expr {1e6 * [dict get $values $corner noise]}]] uVrms at $corner. Its input-referred density there is\
[format %.0f [expr {1e9 * [dict get $values $corner density_low]}]] nV/rtHz at $low Hz and\
[format %.0f [expr {1e9 * [dict get $values $corner density_high]}]] nV/rtHz at $high Hz, so it still falls\
across the band as flicker noise does. A longer inverter of the same W/L has less flicker noise but more\
gate capacitance at node in, which divides the signal by C_IN / (C_IN + C_F + C_G), and a wider one draws more current\
against the supply row.\n"
    if {$again} {
        append text "\nThe point taken has another MP1 or length than the inverter that steps 2 to 4 had settled on, so\
they ran once more with it, and the sections above are that run's.\n"
    } else {
        append text "\nThe point taken has the MP1 and length of sizing.tcl, so steps 2 to 4 stand as run, with MN1 at\
[dict get $sizes mn1_w]/[dict get $sizes mn1_l] um from step 2.\n"
    }
    return $text
}
