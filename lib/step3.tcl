package provide fesgate::step3 1.0

# STEP 3: MN3, MN2, MP2 AND V_B
namespace eval sizing {
    variable buffer_lengths {0.5 1.0 2.0 4.0 8.0}   ;# um, MN2 and MN3 together
    variable mp2_lengths {2.0 4.0 8.0 20.0}     ;# um, the pfet lvt bins from 2 um up
    variable vb_step 0.01                       ;# V, the grid of the V_B search
    variable vb_top 0.2
    variable current_share 0.1                  ;# MP2 and the junctions at in, each against MN3
    variable weak_share 0.8                     ;# gm/ID of MN3 against step 1 at V_GS - V_th = -0.1 V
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
