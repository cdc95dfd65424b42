package provide fesgate::sizing 1.0

if {![namespace exists ::junction]} {
    source [file join [file dirname [file normalize [info script]]] junction.tcl]
}

namespace eval sizing {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable devices {mn1 mp1 mn2 mp2 mn3}
    variable min_w 0.42
    variable min_l 0.35
}

# KEYS AND THEIR CHECKS
proc sizing::keys {} {
    variable devices
    set keys {}
    foreach device $devices {
        lappend keys ${device}_w ${device}_l
    }
    lappend keys vb cap_w cap_l cin_units cf_units fl_ceiling pw_tie
    return $keys
}

proc sizing::check_value {key value} {
    variable min_w
    variable min_l
    if {$key eq "pw_tie"} {
        if {$value ni $::junction::ties} {return "is not one of [join $::junction::ties {, }]"}
        return ""
    }
    if {[regexp {_units$} $key]} {
        if {![regexp {^[1-9][0-9]{0,5}$} $value]} {return "is not a whole number of at least 1"}
        return ""
    }
    set unit [expr {$key eq "vb" ? "V" : $key eq "fl_ceiling" ? "Hz" : "um"}]
    if {![string is double -strict $value]} {return "is not a number in $unit"}
    switch -glob -- $key {
        fl_ceiling {
            if {!($value > 0.0 && $value < 1e6)} {return "is outside 0 to 1 MHz"}
        }
        cap_* {
            if {$value < 2.0 || $value > 30.0} {return "is outside the MIM range 2 to 30 um"}
        }
        *_w {
            if {$value < $min_w} {return "is below the lvt minimum width of $min_w um"}
        }
        *_l {
            if {$value < $min_l} {return "is below the lvt minimum length of $min_l um"}
        }
        vb {
            if {$value < 0.0 || $value > 1.2} {return "is outside 0 to 1.2 V"}
        }
    }
    return ""
}

# READER
# Every problem is one line naming the key and the file, and nothing is written by the caller.
proc sizing::read {path} {
    return [spec::read_pairs $path sizing [keys] sizing::check_value]
}

# DERIVED VALUES
proc sizing::unit_cap_ff {sizes} {
    # sky130_fd_pr__cap_mim_m3_1 at the nominal corner, 2 fF/um2 on the drawn size grown by 0.15 um
    set w [expr {[dict get $sizes cap_w] + 0.15}]
    set l [expr {[dict get $sizes cap_l] + 0.15}]
    return [expr {2.0 * $w * $l}]
}

# REPORT
# Replaces the section of sizing.md that starts with the heading, or appends it, and keeps the
# hand-written parts around it.
proc sizing::write_section {path heading body} {
    set text ""
    if {[file exists $path]} {
        set channel [open $path r]
        set text [::read $channel]
        close $channel
    }
    set section "$heading\n\n$body"
    set start [string first "$heading\n" $text]
    if {$start < 0} {
        set text "[string trimright $text]\n\n$section"
    } else {
        set rest [string range $text [expr {$start + [string length $heading]}] end]
        if {[regexp -indices {\n## } $rest match]} {
            set after [string range $rest [lindex $match 0] end]
        } else {
            set after ""
        }
        set text "[string range $text 0 [expr {$start - 1}]]$section[string trimright $after]"
    }
    set channel [open $path w]
    puts $channel [string trimright $text]
    close $channel
}

# STEP 2: NMOS WIDTH
namespace eval sizing {
    variable widths {0.5 0.75 1.0 1.5 2.0 3.0 4.0 6.0 8.0 12.0 16.0}   ;# um, MN1
}

# The schematic netlist of pfga_core with MN1 at another width, as a subcircuit of its own name.
# With long set, MN1's length is doubled too, as the planted fault nmos_half_width does.
proc sizing::core_at_width {core_text width {long 0}} {
    if {![regexp {(?n)^XMN1\s[^\n]*\sL=([0-9.]+) W=[0-9.]+} $core_text -> length]} {
        error "sizing: the pfga_core netlist has no XMN1 with L= and W="
    }
    if {$long} {
        set length [expr {2 * $length}]
    }
    return [core_with $core_text pfga_core_w[width_label $width $long] [dict create mn1 [list $width $length]]]
}

proc sizing::width_label {width long} {
    return "[string map {. p} $width][expr {$long ? "_long" : ""}]"
}

# Header of a step 2 deck at one corner
proc sizing::deck_header {title corner} {
    lassign [sim::corner $corner] process temperature
    return "* $title at $corner\n[sim::model_lines $process][junction::model_lines].temp $temperature\n.options gmin=$::sim::gmin\n"
}

# Inverter curves of every width at one corner, each width as its own core on a shared forced in,
# and each again with MN1's length doubled
proc sizing::inverter_deck {corner core_text widths vb supply} {
    set text [deck_header "MN1 width sweep" $corner]
    set labels {}
    foreach width $widths {
        foreach long {0 1} {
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
    append text "let k = 0\nwhile k < points\n  let swept = v(sweep)\[k\]\n  echo \"swept_\$&k = \$&swept\"\n"
    foreach label $labels {
        append text "  let value = v(inverter_$label)\[k\]\n  echo \"inverter_${label}_\$&k = \$&value\"\n"
    }
    append text "  let k = k + 1\nend\n.endc\n.end\n"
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
    set result [dict create]
    foreach corner [dict get $spec corners] {
        set buffer [vtc::buffer_curve [dict get $figures buffer_$corner] buffer0 $corner]
        set open [vtc::buffer_curve [dict get $figures buffer_$corner] buffer1 $corner]
        foreach width $widths {
            set label [width_label $width 0]
            set inverter [vtc::inverter_curve [dict get $figures inverter_$corner] $corner inverter_$label]
            set point [vtc::solve $inverter $buffer $supply $corner]
            set long [vtc::inverter_curve [dict get $figures inverter_$corner] $corner inverter_[width_label $width 1]]
            set long_point [vtc::solve $long $buffer $supply $corner]
            set vm [switching_point $inverter $supply $corner]
            if {[catch {vtc::solve $inverter $open $supply $corner} uncompensated]} {
                set uncompensated [dict create vin "" vout "" refused [regsub {^vtc: } $uncompensated ""]]
            }
            dict set result $width $corner [dict create vout [dict get $point vout] vm $vm \
                vout_long [dict get $long_point vout] \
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

    # Uncompensated points with MN3 off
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

# Rewrites one value of sizing.tcl in place, keeping the rest of the file
proc sizing::set_value {path key value} {
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    if {![regexp "(?n)^$key\\s" $text]} {
        error "sizing: key '$key' is missing from $path"
    }
    set text [regsub "(?n)^$key\\s+\\S+" $text "$key $value"]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# STEP 3: MN3, MN2, MP2 AND V_B
namespace eval sizing {
    variable buffer_lengths {0.5 1.0 2.0 4.0 8.0}   ;# um, MN2 and MN3 together
    variable mp2_lengths {2.0 4.0 8.0 20.0}     ;# um, the pfet lvt bins from 2 um up
    variable vb_step 0.01                       ;# V, the grid of the V_B search
    variable vb_top 0.2
    variable current_share 0.1                  ;# MP2 and the junctions at in, each against MN3
    variable weak_share 0.8                     ;# gm/ID of MN3 against step 1 at V_GS - V_th = -0.1 V
    variable ac_start 1e-4                      ;# Hz
    variable ac_stop 1e8
    variable ac_points 10                       ;# a decade
}

# MN2's p-well junction in every copy of a deck: card and leakage of the run, or a copy's own in
# junction_of (label to a dict of either key). The tie is the copy's pw_tie.
namespace eval sizing {
    variable junction [dict create card pw2dn leak $::junction::design_leak]
    variable junction_of [dict create]
}

# The junction of one copy, with its island from the copy's MN2 and its tie on node out or vdd
proc sizing::junction_element {label changes pwell out vdd} {
    variable junction
    variable junction_of
    set settings $junction
    if {[dict exists $junction_of $label]} {
        set settings [dict merge $settings [dict get $junction_of $label]]
    }
    if {![dict exists $changes pw_tie]} {
        error "sizing: copy $label has no tie of the deep n-well"
    }
    lassign [dict get $changes mn2] w l
    set island [junction::island [dict create mn2_w $w mn2_l $l]]
    set tie [dict get $changes pw_tie]
    if {$tie ni $::junction::ties} {
        error "sizing: copy $label ties the deep n-well to '$tie', not to [join $::junction::ties { or }]"
    }
    set tie [expr {$tie eq "out" ? $out : $vdd}]
    return "[junction::line xpw_$label $pwell $tie $island [dict get $settings card] [dict get $settings leak]]\n"
}

# The pfga_core netlist with some devices at another size, as a subcircuit of its own name.
# changes maps a device (mn2) to {W L}, and pw_tie to the deep n-well's tie.
proc sizing::core_with {core_text name changes} {
    set text [regsub {(?n)^\.subckt\s+pfga_core\s} $core_text ".subckt $name "]
    dict for {device size} $changes {
        if {$device eq "pw_tie"} continue
        lassign $size w l
        set pattern "(?n)^(X[string toupper $device]\\s\[^\\n\]*\\s)L=\[0-9.\]+ W=\[0-9.\]+(\\s)"
        if {![regexp $pattern $text]} {
            error "sizing: the pfga_core netlist has no X[string toupper $device] with L= and W="
        }
        set text [regsub $pattern $text "\\1L=$l W=$w\\2"]
    }
    return $text
}

# The first subcircuit of a netlist, which xschem writes as the top cell
proc sizing::first_cell {text} {
    set start [string first ".subckt " $text]
    set end [string first "\n.ends" $text $start]
    if {$start < 0 || $end < 0} {
        error "sizing: the top netlist holds no subcircuit"
    }
    return [string range $text $start [expr {$end + 5}]]
}

# Every device of sizing.tcl as device {W L}, for core_with
proc sizing::device_sizes {sizes} {
    variable devices
    set changes [dict create]
    foreach device $devices {
        dict set changes $device [list [dict get $sizes ${device}_w] [dict get $sizes ${device}_l]]
    }
    dict set changes pw_tie [dict get $sizes pw_tie]
    return $changes
}

# The top cell over a core of another name. units, where given, replaces C_IN and C_F: as
# {CIN CF} counts of the unit MIM capacitor of the top cell, or as {ideal CIN CF} in farads.
proc sizing::top_with {top_text name core {units ""}} {
    set cell [first_cell $top_text]
    set top [lindex $cell 1]
    if {![regexp {(?n)^XCORE\s[^\n]*\spfga_core\s*$} $cell]} {
        error "sizing: the top cell $top has no XCORE of pfga_core"
    }
    set cell [regsub {^\.subckt\s+\S+} $cell ".subckt $name"]
    set cell [regsub {(?n)^(XCORE\s[^\n]*\s)pfga_core\s*$} $cell "\\1$core"]
    if {$units eq ""} {
        return $cell
    }
    if {![regexp {(?n)^XCF1 in out ([^\n]*)$} $cell -> unit]} {
        error "sizing: the top cell $top has no XCF1 from in to out"
    }
    set lines [lmap line [split $cell \n] {
        expr {[regexp {^(XCIN|XCF)[0-9]+\s} $line] ? [continue] : $line}
    }]
    set ends [lsearch -exact $lines .ends]
    if {[lindex $units 0] eq "ideal"} {
        lassign $units - cin cf
        set added [list "cin in inp $cin" "cf in out $cf"]
    } else {
        lassign $units cin cf
        set added {}
        for {set k 1} {$k <= $cin} {incr k} {lappend added "XCIN$k in inp $unit"}
        for {set k 1} {$k <= $cf} {incr k} {lappend added "XCF$k in out $unit"}
    }
    return [join [linsert $lines $ends {*}$added] \n]
}

# Control lines that find the peak of vdb(NODE) and the -3 dB points on both sides of it, as
# LABEL_peak, LABEL_fl and LABEL_fh, interpolated in log frequency. A side without a -3 dB point
# inside the sweep prints -1.
proc sizing::band_control {node label} {
    return "let gain_db = vdb($node)
let peak = vecmax(gain_db)
let count = length(gain_db)
let k = 0
let top = 0
while k < count
  if gain_db\[k\] = peak
    let top = k
  end
  let k = k + 1
end
let edge = -1
let k = top
while k > 0
  if gain_db\[k - 1\] < peak - 3
    let low = real(frequency\[k - 1\])
    let high = real(frequency\[k\])
    let edge = exp(ln(low) + ln(high / low) * (peak - 3 - gain_db\[k - 1\]) / (gain_db\[k\] - gain_db\[k - 1\]))
    break
  end
  let k = k - 1
end
echo \"${label}_fl = \$&edge\"
let edge = -1
let k = top
while k < count - 1
  if gain_db\[k + 1\] < peak - 3
    let low = real(frequency\[k\])
    let high = real(frequency\[k + 1\])
    let edge = exp(ln(low) + ln(high / low) * (gain_db\[k\] - peak + 3) / (gain_db\[k\] - gain_db\[k + 1\]))
    break
  end
  let k = k + 1
end
echo \"${label}_fh = \$&edge\"
echo \"${label}_peak = \$&peak\"
"
}

# One deck a corner: every candidate is a copy of the amplifier with its own vb source, run at each
# of the V_B settings in vbs (a list of {label vb} lists, one per setting). Each setting prints the
# operating point of MN3, MN2 and MP2, the junction currents at in and the band of the .ac.
proc sizing::candidates_deck {corner core_text top_text candidates settings supply load {tops {}}} {
    set text [deck_header "step 3 candidates" $corner]
    foreach {label changes} $candidates {
        set units [expr {[dict exists $tops $label] ? [dict get $tops $label] : ""}]
        append text [core_with $core_text core_$label $changes]\n
        append text [top_with $top_text top_$label core_$label $units]\n
        append text "x$label inp out_$label vb_$label vdd 0 top_$label\ncload_$label out_$label 0 $load\n"
        append text "vb_$label vb_$label 0 0\n"
        append text [junction_element $label $changes x$label.in out_$label vdd]
    }
    append text "vdd vdd 0 $supply\nvinp inp 0 dc 0 ac 1\n\n.control\n"
    set index 0
    foreach setting $settings {
        foreach {label vb} $setting {
            append text "alter vb_$label dc = $vb\n"
        }
        append text "op\n"
        foreach {label vb} $setting {
            set name ${label}_$index
            set nfet msky130_fd_pr__nfet_01v8_lvt
            set pfet msky130_fd_pr__pfet_01v8_lvt
            set mn3 "@m.x$label.xcore.xmn3.$nfet"
            set mn2 "@m.x$label.xcore.xmn2.$nfet"
            set mp2 "@m.x$label.xcore.xmp2.$pfet"
            foreach {figure value} [list vin v(x$label.in) vout v(out_$label) i_mn3 $mn3\[id\] \
                    gm_mn3 $mn3\[gm\] i_mn2 $mn2\[id\] i_mp2 "abs($mp2\[id\])" \
                    j_mn3 "abs($mn3\[ibd\])" j_mn2 "abs($mn2\[ibd\])" j_mp2 "abs($mp2\[ibs\])" \
                    j_pw "-@d.xpw_$label.dpw2dn\[id\]" g_pw "@d.xpw_$label.dpw2dn\[gd\]" \
                    g_mn2 "$mn2\[gm\]" g_mn3 "$mn3\[gds\]" g_mp2 "$mp2\[gm\] + $mp2\[gds\]" \
                    idd "-i(vdd)"] {
                append text "let value = $value\necho \"${name}_$figure = \$&value\"\n"
            }
        }
        append text "ac dec $::sizing::ac_points $::sizing::ac_start $::sizing::ac_stop\n"
        foreach {label vb} $setting {
            append text [band_control out_$label ${label}_$index]
        }
        append text "destroy all\n"
        incr index
    }
    append text ".endc\n.end\n"
    return $text
}

proc sizing::candidate_label {buffer_length mp2_length} {
    return "b[string map {. p} $buffer_length]_p[string map {. p} $mp2_length]"
}

# Whether MN2 is sized apart from MN3, for a small p-well island, rather than at MN3's size
proc sizing::mn2_apart {sizes} {
    return [expr {[dict get $sizes mn2_w] != [dict get $sizes mn3_w] || [dict get $sizes mn2_l] != [dict get $sizes mn3_l]}]
}

# Every pair of MN3 length and MP2 length, as label {changes} buffer_length mp2_length. MN2 takes
# MN3's length unless it is sized apart.
proc sizing::candidates {sizes} {
    variable buffer_lengths
    variable mp2_lengths
    set result {}
    foreach buffer $buffer_lengths {
        foreach mp2 $mp2_lengths {
            set mn2 [expr {[mn2_apart $sizes] ? [dict get $sizes mn2_l] : $buffer}]
            set changes [dict create mn2 [list [dict get $sizes mn2_w] $mn2] \
                mn3 [list [dict get $sizes mn3_w] $buffer] mp2 [list [dict get $sizes mp2_w] $mp2] \
                pw_tie [dict get $sizes pw_tie]]
            lappend result [list [candidate_label $buffer $mp2] $changes $buffer $mp2]
        }
    }
    return $result
}

proc sizing::hot_corners {corners} {
    set hottest ""
    foreach corner $corners {
        set temperature [lindex [sim::corner $corner] 1]
        if {$hottest eq "" || $temperature > $hottest} {set hottest $temperature}
    }
    return [lmap corner $corners {
        expr {[lindex [sim::corner $corner] 1] == $hottest ? $corner : [continue]}
    }]
}

proc sizing::vb_grid {} {
    variable vb_step
    variable vb_top
    set grid {}
    for {set k 0} {$k * $vb_step <= $vb_top + 1e-9} {incr k} {
        lappend grid [format %.3f [expr {$k * $vb_step}]]
    }
    return $grid
}

# Figures of one candidate at one setting as a dict, with the band checked
proc sizing::candidate_figures {figures label index corner} {
    set values [dict create]
    foreach figure {vin vout i_mn3 gm_mn3 i_mn2 i_mp2 j_mn3 j_mn2 j_mp2 j_pw g_pw g_mn2 g_mn3 g_mp2 idd fl fh peak} {
        set key ${label}_${index}_$figure
        if {![dict exists $figures $key]} {
            error "sizing: figure $key is missing from the step 3 run at $corner"
        }
        dict set values $figure [dict get $figures $key]
    }
    return $values
}

# The highest V_B of the grid whose f_L meets the ceiling at every hot corner, or "" where none
# does. search maps corner to vb to the figures of this candidate.
proc sizing::highest_vb {search corners ceiling} {
    set best ""
    foreach vb [vb_grid] {
        set worst 0.0
        foreach corner $corners {
            set fl [dict get $search $corner $vb fl]
            if {$fl < 0} {
                error "sizing: the .ac at $corner with V_B = $vb V has no lower -3 dB point inside\
                    $::sizing::ac_start to $::sizing::ac_stop Hz"
            }
            set worst [expr {max($worst, $fl)}]
        }
        if {$worst <= $ceiling} {set best $vb}
    }
    return $best
}

# Checks of one candidate at one corner, as {weak mp2 leakage} ratios: gm/ID of MN3 against its
# step 1 value, and MP2's current and the junction currents at in against MN3's
proc sizing::ratios {values weak_gm_id} {
    set current [dict get $values i_mn3]
    if {!($current > 0)} {
        return [list 0.0 Inf Inf]
    }
    set leakage [expr {[dict get $values j_mn3] + [dict get $values j_mn2] + [dict get $values j_mp2] +
        abs([dict get $values j_pw])}]
    return [list [expr {[dict get $values gm_mn3] / $current / $weak_gm_id}] \
        [expr {[dict get $values i_mp2] / $current}] [expr {$leakage / $current}]]
}

# Weak-inversion gm/ID of an nfet of length L at a corner, from the step 1 rows
proc sizing::weak_gm_id {rows corner length} {
    set curve [lmap row $rows {
        expr {[lindex $row 0] eq $corner && [lindex $row 1] eq "nfet" && [lindex $row 2] == $length ? $row : [continue]}
    }]
    if {[llength $curve] == 0} {
        error "sizing: step 1 has no nfet of L = $length um at $corner"
    }
    return [gmid::at_level $curve 7 -0.1]
}

# Runs the search at the hot corners and the checks at every corner, and returns a dict with the
# candidates (label to buffer, mp2, vb, worst figures, passes) and the label taken
proc sizing::step3 {spec sizes core_text top_text rows folder} {
    set ceiling [dict get $sizes fl_ceiling]
    set hot [hot_corners [dict get $spec corners]]
    set candidates [candidates $sizes]
    set changes {}
    set tops [dict create]
    set lengths [dict create]
    foreach candidate $candidates {
        lassign $candidate label change buffer
        lappend changes $label $change
        dict set tops $label [units_of $sizes]
        dict set lengths $label $buffer
    }
    set found [vb_search $spec $core_text $top_text $changes $tops $ceiling [file join $folder search]]
    set result [dict create ceiling $ceiling hot $hot candidates [dict create]]
    foreach candidate $candidates {
        lassign $candidate label - buffer mp2
        dict set result candidates $label [dict merge [dict create buffer $buffer mp2 $mp2] [dict get $found $label]]
    }
    set checks [corner_checks $spec $core_text $top_text $changes $tops $found $lengths $rows [file join $folder check]]
    if {[dict size $checks] == 0} {
        error "sizing: step 3 meets the f_L ceiling of $ceiling Hz with no candidate, even at V_B = 0"
    }
    dict for {label values} $checks {
        dict set result candidates $label [dict merge [dict get $result candidates $label] $values]
    }
    dict set result taken [choose_candidate [dict get $result candidates]]
    return $result
}

# The highest V_B of every candidate at which f_L meets the ceiling at every hot corner, as label
# to {vb floor}, floor being the worst hot f_L at V_B = 0. changes maps label to core changes, and
# tops maps a label to a top cell of its own (see top_with), where it has one.
proc sizing::vb_search {spec core_text top_text changes tops ceiling folder} {
    set hot [hot_corners [dict get $spec corners]]
    set settings {}
    foreach vb [vb_grid] {
        set setting {}
        foreach {label -} $changes {
            lappend setting $label $vb
        }
        lappend settings $setting
    }
    set jobs {}
    foreach corner $hot {
        lappend jobs [list search_$corner [file join $folder $corner] \
            [candidates_deck $corner $core_text $top_text $changes $settings [dict get $spec supply] \
                [dict get $spec load] $tops] [dict get $spec seed] {}]
    }
    set figures [pool::run $jobs]
    set result [dict create]
    foreach {label -} $changes {
        set search [dict create]
        foreach corner $hot {
            set index 0
            foreach vb [vb_grid] {
                dict set search $corner $vb [candidate_figures [dict get $figures search_$corner] $label $index $corner]
                incr index
            }
        }
        set floor 0.0
        foreach corner $hot {
            set floor [expr {max($floor, [dict get $search $corner 0.000 fl])}]
        }
        dict set result $label [dict create vb [highest_vb $search $hot $ceiling] floor $floor]
    }
    return $result
}

# Every candidate that has a V_B, run at it at every corner, as label to {corners worst passes}.
# lengths maps label to the length of MN3, for its step 1 gm/ID.
proc sizing::corner_checks {spec core_text top_text changes tops found lengths rows folder} {
    variable current_share
    variable weak_share
    set corners [dict get $spec corners]
    set hot [hot_corners $corners]
    set setting {}
    set checked {}
    dict for {label values} $found {
        if {[dict get $values vb] ne ""} {
            lappend setting $label [dict get $values vb]
            lappend checked $label [dict get $changes $label]
        }
    }
    if {[llength $setting] == 0} {
        return [dict create]
    }
    set jobs {}
    foreach corner $corners {
        lappend jobs [list check_$corner [file join $folder $corner] \
            [candidates_deck $corner $core_text $top_text $checked [list $setting] [dict get $spec supply] \
                [dict get $spec load] $tops] [dict get $spec seed] {}]
    }
    set figures [pool::run $jobs]
    set result [dict create]
    foreach {label vb} $setting {
        set worst [dict create weak [list Inf ""] mp2 [list 0.0 ""] leakage [list 0.0 ""] fl [list 0.0 ""]]
        foreach corner $corners {
            set values [candidate_figures [dict get $figures check_$corner] $label 0 $corner]
            lassign [ratios $values [weak_gm_id $rows $corner [dict get $lengths $label]]] weak mp2 leakage
            dict set result $label corners $corner [dict merge $values \
                [dict create weak $weak mp2_share $mp2 leakage_share $leakage]]
            if {$weak < [lindex [dict get $worst weak] 0]} {dict set worst weak [list $weak $corner]}
            foreach {key value} [list mp2 $mp2 leakage $leakage] {
                if {$value > [lindex [dict get $worst $key] 0]} {dict set worst $key [list $value $corner]}
            }
            if {$corner in $hot && [dict get $values fl] > [lindex [dict get $worst fl] 0]} {
                dict set worst fl [list [dict get $values fl] $corner]
            }
        }
        dict set result $label worst $worst
        dict set result $label passes [list \
            [expr {[lindex [dict get $worst weak] 0] >= $weak_share}] \
            [expr {[lindex [dict get $worst mp2] 0] <= $current_share}] \
            [expr {[lindex [dict get $worst leakage] 0] <= $current_share}]]
    }
    return $result
}

# For each buffer length the shortest MP2 that passes weak inversion and the MP2 check, then the
# highest V_B over those, then the shorter buffer. Where no candidate passes both, the highest V_B
# in weak inversion with the least MP2 share is taken, and the report names the miss.
proc sizing::choose_candidate {candidates} {
    set shortest [dict create]
    set weak {}
    dict for {label values} $candidates {
        if {[dict get $values vb] eq ""} continue
        lassign [dict get $values passes] in_weak mp2_ok
        if {$in_weak} {lappend weak $label}
        if {!($in_weak && $mp2_ok)} continue
        set buffer [dict get $values buffer]
        if {![dict exists $shortest $buffer] ||
                [dict get $values mp2] < [dict get $candidates [dict get $shortest $buffer] mp2]} {
            dict set shortest $buffer $label
        }
    }
    set best ""
    foreach label [dict values $shortest] {
        set values [dict get $candidates $label]
        set key [list [dict get $values vb] [expr {-[dict get $values buffer]}]]
        if {$best eq "" || [compare_keys $key $held] > 0} {
            set best $label
            set held $key
        }
    }
    if {$best ne ""} {return $best}
    foreach label $weak {
        set values [dict get $candidates $label]
        set key [list [dict get $values vb] [expr {-[lindex [dict get $values worst mp2] 0]}]]
        if {$best eq "" || [compare_keys $key $held] > 0} {
            set best $label
            set held $key
        }
    }
    if {$best eq ""} {
        error "sizing: step 3 finds no candidate that keeps MN3 in weak inversion at every corner"
    }
    return $best
}

# Compares two lists of numbers in order, as -1, 0 or 1
proc sizing::compare_keys {first second} {
    foreach a $first b $second {
        if {$a > $b} {return 1}
        if {$a < $b} {return -1}
    }
    return 0
}

# The units of C_IN and C_F of sizes, for top_with
proc sizing::units_of {sizes} {
    return [list [dict get $sizes cin_units] [dict get $sizes cf_units]]
}

# The schematic netlist of the top cell over a core with the given changes and capacitor units,
# and a header of one corner, as files for the ac testbench's own code
proc sizing::write_schematic {path top_text core_text changes units} {
    set name [lindex [first_cell $top_text] 1]
    set text "[top_with $top_text $name pfga_core $units]\n\n[core_with $core_text pfga_core $changes]\n"
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc sizing::write_header {path corner} {
    lassign [sim::corner $corner] process temperature
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel "[sim::model_lines $process][junction::model_lines].temp $temperature\n.options gmin=$::sim::gmin"
    close $channel
}

# The design taken, at every corner: the step 3 figures, and f_L from .ac and predicted by the ac
# testbench's own command on the schematic netlist. spec_path is the spec file that command reads.
proc sizing::step3_final {spec spec_path sizes core_text top_text rows folder} {
    set supply [dict get $spec supply]
    set seed [dict get $spec seed]
    set changes [device_sizes $sizes]
    set label taken
    set jobs {}
    foreach corner [dict get $spec corners] {
        lappend jobs [list $corner [file join $folder $corner op] \
            [candidates_deck $corner $core_text $top_text [list $label $changes] \
                [list [list $label [dict get $sizes vb]]] $supply [dict get $spec load] \
                [dict create $label [units_of $sizes]]] $seed {}]
    }
    set figures [pool::run $jobs]

    # The ac testbench's own command at each corner, several at once, on these sizes
    set netlist [file join $folder pfga_spike.spice]
    write_schematic $netlist $top_text $core_text $changes [units_of $sizes]
    set sizing [file join $folder sizing.tcl]
    write_sizes $sizing $sizes
    set include [file join $folder pw2dn.spice]
    write_junction $include $sizes
    set commands {}
    foreach corner [dict get $spec corners] {
        set header [file join $folder $corner header.spice]
        write_header $header $corner
        set bench [file join $folder $corner]
        lappend commands [list $corner $bench [list env FESGATE_RUNS=$::sim::store FESGATE_PW2DN=$include SIGNOFF_DIR=$bench SIGNOFF_HEADER=$header \
            SIGNOFF_NETLIST=$netlist SIGNOFF_CORNER=$corner SIGNOFF_VDD=$supply SIGNOFF_SEED=$seed \
            [info nameofexecutable] [file join $::sizing::root bin ac] $spec_path $sizing]]
    }
    set benches [pool::commands $commands]
    set result [dict create]
    foreach corner [dict get $spec corners] {
        set values [candidate_figures [dict get $figures $corner] $label 0 $corner]
        set weak_gm_id [weak_gm_id $rows $corner [dict get $sizes mn3_l]]
        lassign [ratios $values $weak_gm_id] weak mp2 leakage
        dict set result $corner [dict merge $values [dict get $benches $corner] \
            [dict create weak $weak mp2_share $mp2 leakage_share $leakage weak_gm_id $weak_gm_id]]
    }
    return $result
}

# The junction include of the island that sizes will draw, in the form that `fesgate layout` writes,
# with the leakage and card of the sizing run
proc sizing::write_junction {path sizes} {
    variable junction
    set island [junction::island $sizes]
    set channel [open $path w]
    puts $channel "* MN2's isolated p-well to its deep n-well, predicted by fesgate size from sizing.tcl"
    puts $channel [junction::line xpw2dn xdut.in [dict get $sizes pw_tie] $island [dict get $junction card] [dict get $junction leak]]
    close $channel
}

# Every value of sizes as a sizing file, in the order of the keys
proc sizing::write_sizes {path sizes} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    foreach key [keys] {
        puts $channel "$key [dict get $sizes $key]"
    }
    close $channel
}

proc sizing::share_text {pair} {
    lassign $pair value corner
    return "[format %.3g $value] ($corner)"
}

proc sizing::step3_report {result final sizes} {
    variable current_share
    variable weak_share
    set ceiling [dict get $result ceiling]
    set taken [dict get $result taken]
    set text "Each candidate takes MN2 and MN3 at one length and width [dict get $sizes mn3_w] um, so that\
Vout - Vin keeps close to V_B, with MP2 at one of its lengths. At the hot corners\
([join [dict get $result hot] {, }]) V_B is stepped from 0 to $::sizing::vb_top V by\
[expr {int(round($::sizing::vb_step * 1000))}] mV with an .op and an .ac of the schematic top cell at\
each step, and the highest V_B is kept at which f_L meets the ceiling of [format %g $ceiling] Hz at every\
hot corner. Step 4 sets the ceiling from THD, with 3 sigma of MN3's and MN2's mismatch and the\
capacitors at their low corner, and the two steps repeat until it settles. Each candidate is then run\
at its V_B at every corner. MN3 must stay in weak inversion, with gm/ID at least [format %g $weak_share] of the\
step 1 value at V_GS - V_th = -0.1 V for its length. MP2's channel current and the junction\
currents at node in (drain of MN3, drain of MN2 to its p-well, source of MP2 and MN2's p-well to the\
deep n-well, at [dict get $::sizing::junction leak] times the card of record) must each be at\
most [format %g $current_share] of MN3's current. For each length of MN2 and MN3 the shortest MP2 that passes\
the first two checks is kept, and of those the highest V_B is taken.\n\n"
    append text "| MN2, MN3 L (um) | MP2 L (um) | V_B (V) | worst hot f_L (Hz) | least gm/ID share | worst MP2 share | worst junction share |\n"
    append text "|---|---|---|---|---|---|---|\n"
    dict for {label values} [dict get $result candidates] {
        set row "| [dict get $values buffer] | [dict get $values mp2] |"
        if {[dict get $values vb] eq ""} {
            append row " none | [format %.1f [dict get $values floor]] at V_B = 0 | | | |"
        } else {
            set worst [dict get $values worst]
            lassign [dict get $worst fl] fl corner
            append row " [dict get $values vb] | [format %.1f $fl] ($corner) | [share_text [dict get $worst weak]] |\
[share_text [dict get $worst mp2]] | [share_text [dict get $worst leakage]] |"
        }
        if {$label eq $taken} {append row " taken"}
        append text "$row\n"
    }
    set values [dict get $result candidates $taken]
    lassign [dict get $values passes] in_weak mp2_ok leakage_ok
    append text "\nThe candidate taken has MN2 and MN3 at [dict get $sizes mn3_w]/[dict get $sizes mn3_l] um,\
MP2 at [dict get $sizes mp2_w]/[dict get $sizes mp2_l] um and V_B = [dict get $sizes vb] V."
    foreach {ok key name} [list $mp2_ok mp2 "MP2's channel current" $leakage_ok leakage "the junction current at node in"] {
        if {!$ok} {
            lassign [dict get $values worst $key] share corner
            append text " The check on $name misses: it is [format %.2f $share] of MN3's current at $corner\
against [format %g $current_share]."
        }
    }
    if {!$mp2_ok} {
        append text " No MP2 in the kit's lvt range, up to [lindex $::sizing::mp2_lengths end] um long, passes the MP2 check\
with the present C_F."
    }
    if {!$mp2_ok || !$leakage_ok} {
        append text " A larger C_F lets MN3 carry more current for the same f_L, which helps both checks. Step 4\
chooses C_F, and its count scan shows the shares at each count."
    }
    append text "\n\nStep 2 then ran again at this V_B. With the sizes in sizing.tcl, at every corner:\n\n"
    append text "| corner | Vout (mV) | I_MN3 (A) | gm/ID of MN3 (1/V) | step 1 gm/ID (1/V) | MP2 share | junction share | f_L .ac (Hz) | f_L predicted (Hz) | ratio | f_H (kHz) | gain (dB) |\n"
    append text "|---|---|---|---|---|---|---|---|---|---|---|---|\n"
    dict for {corner figures} $final {
        append text "| $corner | [format %.1f [expr {1000 * [dict get $figures vout]}]] |\
[format %.3g [dict get $figures i_mn3]] |\
[format %.1f [expr {[dict get $figures gm_mn3] / [dict get $figures i_mn3]}]] |\
[format %.1f [dict get $figures weak_gm_id]] | [format %.3g [dict get $figures mp2_share]] |\
[format %.3g [dict get $figures leakage_share]] | [format %.4g [dict get $figures fl_hz]] |\
[format %.4g [dict get $figures fl_pred_hz]] | [format %.3f [dict get $figures fl_pred_ratio]] |\
[format %.1f [expr {[dict get $figures fh_hz] / 1000}]] | [format %.2f [dict get $figures gain_ac_db]] |\n"
    }
    append text \n[budget_report $final $sizes]
    append text \n[mismatch_report $result $final $sizes]
    return $text
}

# Every current into node in and every conductance at it, at the solved point of each corner
proc sizing::budget_report {final sizes} {
    variable junction
    set text "The current budget of node in at the same points, with MN2's p-well junction tied to\
[dict get $sizes pw_tie] at [dict get $junction leak] times the card of record. Currents are in A, and the p-well\
junction's is positive into in. The junctions of MN3's drain, MN2's drain to its own p-well and MP2's\
source are drawn by the device models, and the p-well junction is added in every deck. Conductances\
are in S: gm of MN2, whose source is in, gds of MN3, gm + gds of MP2, and the p-well junction's own\
conductance. At the hot corners the p-well junction\
[expr {[dict get $sizes pw_tie] eq "out" ? "sees only Vout - Vin in reverse and saturates once that passes a few U_T, so its current counts as well as its conductance" : "sees the whole of VDD - Vin in reverse, so its current flows into in whatever the bias"}].\n\n"
    append text "| corner | Vout - Vin (mV) | MN3 | MN2 | MP2 channel | MN3 drain | MN2 drain | MP2 source | p-well | p-well share | gm MN2 | gds MN3 | MP2 | p-well |\n"
    append text "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|\n"
    dict for {corner figures} $final {
        set row "| $corner | [format %.1f [expr {1000 * ([dict get $figures vout] - [dict get $figures vin])}]] |"
        foreach key {i_mn3 i_mn2 i_mp2 j_mn3 j_mn2 j_mp2 j_pw} {
            append row " [format %.3g [dict get $figures $key]] |"
        }
        append row " [format %.3g [expr {abs([dict get $figures j_pw]) / [dict get $figures i_mn3]}]] |"
        foreach key {g_mn2 g_mn3 g_mp2 g_pw} {
            append row " [format %.3g [dict get $figures $key]] |"
        }
        append text "$row\n"
    }
    return $text
}

# MN3's threshold spread from the kit's mismatch parameters and what 3 sigma of it does to f_L at
# the worst hot corner, where f_L follows MN3's current, exp(3 sigma gm/ID)
proc sizing::mismatch_report {result final sizes} {
    set worst ""
    foreach corner [dict get $result hot] {
        if {$worst eq "" || [dict get $final $corner fl_hz] > [dict get $final $worst fl_hz]} {
            set worst $corner
        }
    }
    set figures [dict get $final $worst]
    set sigma [mismatch::sigma_vth nfet [dict get $sizes mn3_w] [dict get $sizes mn3_l]]
    set slope [expr {[dict get $figures gm_mn3] / [dict get $figures i_mn3]}]
    set factor [expr {exp(3 * $sigma * $slope)}]
    set fl [dict get $figures fl_hz]
    return "From the kit's mismatch parameters, the threshold of MN3 at [dict get $sizes mn3_w]/[dict get $sizes mn3_l] um\
has a sigma of [format %.2f [expr {1000 * $sigma}]] mV, so 3 sigma is [format %.1f [expr {3000 * $sigma}]] mV. At $worst,\
the worst hot corner, MN3 runs at gm/ID = [format %.1f $slope] 1/V, and a threshold 3 sigma low raises its\
current and f_L [format %.2f $factor] times, from [format %.1f $fl] Hz to [format %.1f [expr {$fl * $factor}]] Hz. MN2 has the same\
size, and 3 sigma of its threshold moves Vout by [format %.1f [expr {3000 * $sigma}]] mV without changing f_L. Step 4\
holds THD at 3 sigma of both.\n"
}
