package provide fesgate::step2 1.0

# STEP 2: NMOS WIDTH
namespace eval sizing {
    variable widths {0.5 0.75 1.0 1.5 2.0 3.0 4.0 6.0 8.0 12.0 16.0}   ;# um, MN1
    variable longest_l 20.0     ;# um, the longest bin of the kit's lvt models
}

proc sizing::mn1_length {core_text} {
    if {![regexp {(?n)^XMN1\s[^\n]*\sL=([0-9.]+) W=[0-9.]+} $core_text -> length]} {
        error "sizing: the pfga_core netlist has no XMN1 with L= and W="
    }
    return $length
}

# Whether MN1 at twice its length still lies in the kit's lvt bins
proc sizing::doubled_in_bins {core_text} {
    variable longest_l
    return [expr {2 * [mn1_length $core_text] <= $longest_l}]
}

# The schematic netlist of pfga_core with MN1 at another width, as a subcircuit of its own name.
# With long set, MN1's length is doubled too, as the planted fault nmos_half_width does.
proc sizing::core_at_width {core_text width {long 0}} {
    set length [mn1_length $core_text]
    if {$long} {
        set length [expr {2 * $length}]
    }
    return [core_with $core_text pfga_core_w[width_label $width $long] [dict create mn1 [list $width $length]]]
}

proc sizing::width_label {width long} {
    return "[string map {. p} $width][expr {$long ? "_long" : ""}]"
}

# Inverter curves of every width at one corner, each width as its own core on a shared forced in,
# and each again with MN1's length doubled where that length lies in the kit's bins
proc sizing::inverter_deck {corner core_text widths vb supply} {
    set text [deck_header "MN1 width sweep" $corner]
    set labels {}
    set longs [expr {[doubled_in_bins $core_text] ? {0 1} : {0}}]
    foreach width $widths {
        foreach long $longs {
            append text [core_at_width $core_text $width $long]
            lappend labels [width_label $width $long]
        }
    }
    append text "vdd vdd 0 $supply\nvb vb 0 $vb\nvsweep sweep 0 0\n"
    foreach label $labels {
        append text "xinverter_$label sweep inverter_$label vb vdd 0 pfga_core_w$label\n"
    }
    append text "\n.control\ndc vsweep 0 $supply $::vtc::step\n"
    append text "let points = length(v(sweep))\necho \"points = \$&points\"\n"
    append text "let swept = v(sweep)\necho vector swept = \$&swept\n"
    foreach label $labels {
        append text "let value = v(inverter_$label)\necho vector inverter_$label = \$&value\n"
    }
    append text ".endc\n.end\n"
    return $text
}

# Buffer curves at V_B and at V_B = 0 (MN3 off). The kit's lvt models carry no gate current
# (igcmod = igbmod = 0), so MN1 and MP1 draw nothing from node in at DC, and one buffer curve
# serves every width.
proc sizing::buffer_deck {corner core_text vb supply changes} {
    set text [deck_header "buffer curves" $corner]
    append text $core_text
    set junction [junction_element buffer $changes @IN@ @OUT@ @VDD@]
    append text [vtc::referenced buffer "xbuffer @IN@ @OUT@ @VB@ @VDD@ @VSS@ pfga_core\n$junction" $supply $vb 0 0]
    append text "\n.control\n[vtc::buffer_control buffer $supply [list $vb 0]].endc\n.end\n"
    return $text
}

# Switching point of an inverter curve, where Vout = Vin
proc sizing::switching_point {inverter supply corner} {
    set identity {}
    foreach point $inverter {
        lappend identity [list [lindex $point 0] [lindex $point 0]]
    }
    return [dict get [vtc::solve $inverter $identity $supply $corner] vin]
}

# Runs the sweep at every corner and returns {width {corner {vout vm vout_open vin_open open_refused}}}
proc sizing::width_sweep {spec sizes core_text folder} {
    variable widths
    set supply [dict get $spec supply]
    set vb [dict get $sizes vb]
    set seed [dict get $spec seed]
    set jobs {}
    foreach corner [dict get $spec corners] {
        lappend jobs [list inverter_$corner [file join $folder $corner inverters] \
            [inverter_deck $corner $core_text $widths $vb $supply] $seed points]
        lappend jobs [list buffer_$corner [file join $folder $corner buffers] \
            [buffer_deck $corner $core_text $vb $supply [device_sizes $sizes]] $seed {buffer0_points buffer1_points}]
    }
    set figures [pool::run $jobs]
    set doubled [doubled_in_bins $core_text]
    set result [dict create]
    foreach corner [dict get $spec corners] {
        set buffer [vtc::buffer_curve [dict get $figures buffer_$corner] buffer0 $corner]
        set open [vtc::buffer_curve [dict get $figures buffer_$corner] buffer1 $corner]
        foreach width $widths {
            set label [width_label $width 0]
            set inverter [vtc::inverter_curve [dict get $figures inverter_$corner] $corner inverter_$label]
            set point [vtc::solve $inverter $buffer $supply $corner]
            set vout_long ""
            if {$doubled} {
                set long [vtc::inverter_curve [dict get $figures inverter_$corner] $corner inverter_[width_label $width 1]]
                set vout_long [dict get [vtc::solve $long $buffer $supply $corner] vout]
            }
            set vm [switching_point $inverter $supply $corner]
            if {[catch {vtc::solve $inverter $open $supply $corner} uncompensated]} {
                set uncompensated [dict create vin "" vout "" refused [regsub {^vtc: } $uncompensated ""]]
            }
            dict set result $width $corner [dict create vout [dict get $point vout] vm $vm \
                vout_long $vout_long \
                vout_open [dict get $uncompensated vout] vin_open [dict get $uncompensated vin] \
                open_refused [expr {[dict exists $uncompensated refused] ? [dict get $uncompensated refused] : ""}]]
        }
    }
    return $result
}

# The smallest width whose worst offset over the corners is within 5 mV of the least one seen
proc sizing::choose_width {result supply} {
    set worst [dict create]
    dict for {width corners} $result {
        set offset 0.0
        dict for {corner values} $corners {
            set offset [expr {max($offset, abs([dict get $values vout] - $supply / 2.0))}]
        }
        dict set worst $width $offset
    }
    set least [tcl::mathfunc::min {*}[dict values $worst]]
    foreach width [lsort -real [dict keys $worst]] {
        if {[dict get $worst $width] <= $least + 0.005} {
            return [list $width $worst]
        }
    }
}

proc sizing::width_report {result chosen worst supply} {
    set corners [dict keys [dict get $result $chosen]]
    set text "| W of MN1 (um) | [join $corners { | }] | worst offset (mV) |\n"
    append text "|---|[string repeat ---| [llength $corners]]---|\n"
    foreach quantity {vout vm} {
        dict for {width values} $result {
            set row "| $width |"
            foreach corner $corners {
                append row " [format %.1f [expr {1000 * [dict get $values $corner $quantity]}]] |"
            }
            if {$quantity eq "vout"} {
                append row " [format %.1f [expr {1000 * [dict get $worst $width]}]] |"
            } else {
                append row " |"
            }
            append text "$row\n"
        }
        if {$quantity eq "vout"} {
            set text "Vout in mV at the solved bias point:\n\n$text\nV_M in mV, where the inverter curve crosses Vout = Vin:\n\n| W of MN1 (um) | [join $corners { | }] | |\n|---|[string repeat ---| [llength $corners]]---|\n"
        }
    }

    # Trend of Figure 8 of the PFGA paper
    set widths [lsort -real [dict keys $result]]
    set falling 1
    foreach corner $corners {
        set previous ""
        foreach width $widths {
            set vout [dict get $result $width $corner vout]
            if {$previous ne "" && $vout >= $previous} {set falling 0}
            set previous $vout
        }
    }
    append text "\nVout [expr {$falling ? "falls" : "does not fall"}] with the width at every corner."
    set drops {}
    foreach {narrow wide} {1.0 2.0 2.0 4.0 4.0 8.0} {
        if {[dict exists $result $narrow] && [dict exists $result $wide]} {
            set sum 0.0
            foreach corner $corners {
                set sum [expr {$sum + [dict get $result $narrow $corner vout] - [dict get $result $wide $corner vout]}]
            }
            lappend drops "[format %.1f [expr {1000 * $sum / [llength $corners]}]] mV from $narrow to $wide um"
        }
    }
    append text " Averaged over the corners, a doubling of the width lowers Vout by [join $drops {, }].\n"

    # Weaker MN1 against the bias margin
    if {[dict get $result $chosen [lindex $corners 0] vout_long] eq ""} {
        append text "\nThe width taken is $chosen um. The planted fault nmos_half_width halves W/L of MN1 by doubling its\
length, which here lies past the longest lvt bin of $::sizing::longest_l um, so its shift is not simulated.\n"
        return [append text [open_report $result $chosen $corners $supply]]
    }
    append text "\nThe width taken is $chosen um. The planted fault nmos_half_width halves W/L of MN1 by doubling its length"
    if {$chosen / 2.0 < $::sizing::min_w} {
        append text ", since half the width would lie below the kit's lvt minimum of $::sizing::min_w um"
    }
    append text ". That moves Vout by the shift below, against the margin left to the 150 mV bias limit at\
that corner.\n\n"
    append text "| corner | Vout (mV) | shift at 2L (mV) | margin (mV) | caught |\n|---|---|---|---|---|\n"
    set caught 0
    foreach corner $corners {
        set vout [dict get $result $chosen $corner vout]
        set shifted [dict get $result $chosen $corner vout_long]
        set margin [expr {0.150 - abs($vout - $supply / 2.0)}]
        set beyond [expr {abs($shifted - $supply / 2.0) > 0.150}]
        if {$beyond} {incr caught}
        append text "| $corner | [format %.1f [expr {1000 * $vout}]] | [format %+.1f [expr {1000 * ($shifted - $vout)}]] | [format %.1f [expr {1000 * $margin}]] | [expr {$beyond ? "yes" : "no"}] |\n"
    }
    append text "\nThe doubled length leaves the bias row at $caught of [llength $corners] corners at schematic level.\n"
    return [append text [open_report $result $chosen $corners $supply]]
}

# Uncompensated points with MN3 off
proc sizing::open_report {result chosen corners supply} {
    set text ""
    append text "\nWith V_B = 0 MN3 is off and the buffer alone sets the point, as in Figure 4b of the PFGA paper.\n"
    append text "The point and its offsets from VDD/2 (Section 4) are below, or the solver's reason where it\nrefused the curves:\n\n"
    append text "| corner | Vin (mV) | Vout (mV) | input offset (mV) | output offset (mV) |\n|---|---|---|---|---|\n"
    foreach corner $corners {
        set values [dict get $result $chosen $corner]
        if {[dict get $values vout_open] eq ""} {
            append text "| $corner | refused: [dict get $values open_refused] | | | |\n"
            continue
        }
        set vin [dict get $values vin_open]
        set vout [dict get $values vout_open]
        append text "| $corner | [format %.1f [expr {1000 * $vin}]] | [format %.1f [expr {1000 * $vout}]] | [format %.1f [expr {1000 * abs($supply / 2.0 - $vin)}]] | [format %.1f [expr {1000 * abs($supply / 2.0 - $vout)}]] |\n"
    }
    return $text
}
