package provide fesgate::cure 1.0

# THE P-WELL JUNCTION'S CURE
# Options for MN2's p-well junction at node in: the deep n-well tied to vdd or out, MN2 at the
# size of MN3 or short for a small island, and C_F at the units of step 4 or more. Each option
# takes the highest V_B that meets the f_L ceiling at every hot corner with the junction at
# design_leak times the card of record, and is then run at that V_B with the card of record, that
# leakage and the pfet_20v0 card.
namespace eval sizing {
    variable cure_lengths {0 2.0}        ;# um, MN2 short at MN3's width; 0 keeps MN2 at MN3's size
    variable cure_extra_units {0 2}      ;# C_F units above step 4's, C_IN at the ratio
    variable cure_factors {1 3 5 10 30 100}   ;# leakage of the taken option's scan, from 1
    variable bias_limit 150              ;# mV, the bias row
    variable fl_limit 250                ;# Hz, the f_low row
    variable thd_copies 20               ;# THD cases in one deck
}

# Cards of the study as label {card leak}
proc sizing::cure_cards {} {
    return [list g1 {pw2dn 1} g$::junction::design_leak [list pw2dn $::junction::design_leak] \
        b20v0 {pw2dn_pfet_20v0 1}]
}

# Every option as label {tie changes units}
proc sizing::cure_options {spec sizes} {
    variable cure_lengths
    variable cure_extra_units
    set result {}
    foreach tie $::junction::ties {
        foreach length $cure_lengths {
            foreach extra $cure_extra_units {
                set changes [device_sizes $sizes]
                dict set changes pw_tie $tie
                if {$length > 0} {
                    dict set changes mn2 [list [dict get $sizes mn3_w] $length]
                }
                set cf [expr {[dict get $sizes cf_units] + $extra}]
                set label ${tie}_[expr {$length > 0 ? "l[string map {. p} $length]" : "same"}]_u$cf
                lappend result $label [dict create tie $tie changes $changes \
                    units [list [expr {[dict get $spec ratio] * $cf}] $cf]]
            }
        }
    }
    return $result
}

# Rows of one copy over the corners of a check run: least and greatest gain, worst bias, worst hot
# f_L, least f_H, each as {value corner}
proc sizing::cure_rows {figures label corners hot supply} {
    set rows [dict create bias {0.0 ""} fl {0.0 ""} fh {Inf ""} gain_low {Inf ""} gain_high {-Inf ""}]
    foreach corner $corners {
        set values [candidate_figures [dict get $figures check_$corner] $label 0 $corner]
        set bias [expr {1000 * abs([dict get $values vout] - $supply / 2.0)}]
        foreach {key value larger} [list bias $bias 1 fh [dict get $values fh] 0 \
                gain_low [dict get $values peak] 0 gain_high [dict get $values peak] 1] {
            set held [lindex [dict get $rows $key] 0]
            if {($larger && $value > $held) || (!$larger && $value < $held)} {
                dict set rows $key [list $value $corner]
            }
        }
        if {$corner in $hot && [dict get $values fl] < 0} {
            error "sizing: copy $label has no lower -3 dB point inside $::sizing::ac_start to $::sizing::ac_stop Hz at $corner"
        }
        if {$corner in $hot && [dict get $values fl] > [lindex [dict get $rows fl] 0]} {
            dict set rows fl [list [dict get $values fl] $corner]
        }
    }
    return $rows
}

# Checks of the copies in setting (label vb ...) at every corner, each copy with its own junction
proc sizing::cure_checks {spec core_text top_text checked tops setting folder} {
    set jobs {}
    foreach corner [dict get $spec corners] {
        lappend jobs [list check_$corner [file join $folder $corner] \
            [candidates_deck $corner $core_text $top_text $checked [list $setting] [dict get $spec supply] \
                [dict get $spec load] $tops] [dict get $spec seed] {}]
    }
    return [pool::run $jobs]
}

# The worst THD of each copy over the hot corners with the capacitors low, with no mismatch and
# with MN3's and MN2's thresholds 3 sigma either way, as label {thd case}. copies maps label to
# {changes units vb}.
proc sizing::cure_thd {spec sizes core_text top_text copies folder} {
    variable sigmas
    variable junction_of
    set mn3 [mismatch::sigma_vth nfet [dict get $sizes mn3_w] [dict get $sizes mn3_l]]
    set cases {}
    dict for {label copy} $copies {
        lassign $copy changes units vb
        set mn2 [mismatch::sigma_vth nfet {*}[dict get $changes mn2]]
        set base [dict create label $label core $changes units $units vb $vb]
        lappend cases $base
        foreach {name mn3_sign mn2_sign} {ll -1 -1 lh -1 1 hl 1 -1 hh 1 1} {
            if {[dict exists $junction_of $label]} {
                dict set junction_of ${label}_$name [dict get $junction_of $label]
            }
            lappend cases [dict merge $base [dict create label ${label}_$name \
                vb [expr {$vb + $mn3_sign * $sigmas * $mn3}] shift [expr {$mn2_sign * $sigmas * $mn2}]]]
        }
    }
    # Decks of at most thd_copies cases, so that the pool keeps every core busy
    set jobs {}
    set hot [hot_corners [dict get $spec corners]]
    set chunks {}
    for {set first 0} {$first < [llength $cases]} {incr first $::sizing::thd_copies} {
        lappend chunks [lrange $cases $first [expr {$first + $::sizing::thd_copies - 1}]]
    }
    set deck_of [dict create]
    foreach corner $hot {
        set index 0
        foreach chunk $chunks {
            lappend jobs [list ${corner}_$index [file join $folder $corner $index] \
                [thd_deck [cap_header "junction study THD" $corner low] $core_text $top_text $chunk \
                    [list [dict get $spec tone]] [dict get $spec supply] [dict get $spec load] 0] \
                [dict get $spec seed] {}]
            foreach case $chunk {
                dict set deck_of $corner [dict get $case label] ${corner}_$index
            }
            incr index
        }
    }
    set figures [pool::run $jobs]
    set result [dict create]
    dict for {label copy} $copies {
        set worst [list 0.0 ""]
        foreach corner $hot {
            foreach suffix {"" _ll _lh _hl _hh} words {nominal "MN3 low, MN2 low" "MN3 low, MN2 high" \
                    "MN3 high, MN2 low" "MN3 high, MN2 high"} {
                set run [dict get $figures [dict get $deck_of $corner $label$suffix]]
                set values [thd_figures $run $label$suffix [dict get $spec tone] $corner]
                if {[dict get $values thd] > [lindex $worst 0]} {
                    set worst [list [dict get $values thd] "$corner, $words"]
                }
            }
        }
        dict set result $label $worst
    }
    return $result
}

# The least margin of a set of rows against the limits, as a fraction of each limit, and for the
# gain, whose limits are in dB, as a fraction of its window
proc sizing::cure_margin {rows thd gain_limits fh_limit} {
    variable bias_limit
    variable fl_limit
    variable thd_limit
    lassign $gain_limits low high
    set margins [list \
        [expr {($bias_limit - [lindex [dict get $rows bias] 0]) / double($bias_limit)}] \
        [expr {($fl_limit - [lindex [dict get $rows fl] 0]) / double($fl_limit)}] \
        [expr {([lindex [dict get $rows fh] 0] - $fh_limit) / double($fh_limit)}] \
        [expr {([lindex [dict get $rows gain_low] 0] - $low) / double($high - $low)}] \
        [expr {($high - [lindex [dict get $rows gain_high] 0]) / double($high - $low)}] \
        [expr {($thd_limit - [lindex $thd 0]) / double($thd_limit)}]]
    return [tcl::mathfunc::min {*}$margins]
}

# The option with every row met at the design leakage and the most margin, or "" where none is.
# rows maps OPTION_CARD to a dict with its margin.
proc sizing::cure_choose {options rows design} {
    set best ""
    foreach label $options {
        if {![dict exists $rows ${label}_$design]} continue
        set margin [dict get $rows ${label}_$design margin]
        if {$margin >= 0 && ($best eq "" || $margin > $held)} {
            set best $label
            set held $margin
        }
    }
    return $best
}

# The whole study: options, their V_B, the rows at every card, the option taken and the leakage
# at which each row of the taken option first fails
proc sizing::cure_study {spec sizes core_text top_text folder} {
    variable junction_of
    variable cure_factors
    set supply [dict get $spec supply]
    set corners [dict get $spec corners]
    set hot [hot_corners $corners]
    set gain_limits [dict get $spec gain]
    set fh_limit [lindex [dict get $spec band] 1]
    set options [cure_options $spec $sizes]
    set cards [cure_cards]
    set design g$::junction::design_leak

    # V_B of each option at the design leakage
    set changes {}
    set tops [dict create]
    set junction_of [dict create]
    dict for {label option} $options {
        lappend changes $label [dict get $option changes]
        dict set tops $label [dict get $option units]
        dict set junction_of $label [dict create card pw2dn leak $::junction::design_leak]
    }
    set found [vb_search $spec $core_text $top_text $changes $tops [dict get $sizes fl_ceiling] [file join $folder search]]

    # Every option with a V_B at every card
    set checked {}
    set setting {}
    set copies [dict create]
    set copy_tops [dict create]
    dict for {label option} $options {
        set vb [dict get $found $label vb]
        if {$vb eq ""} continue
        foreach {card figure} $cards {
            lassign $figure model leak
            set copy ${label}_$card
            lappend checked $copy [dict get $option changes]
            lappend setting $copy $vb
            dict set copy_tops $copy [dict get $option units]
            dict set junction_of $copy [dict create card $model leak $leak]
            dict set copies $copy [list [dict get $option changes] [dict get $option units] $vb]
        }
    }
    # THD of every option at the design leakage only, and of the one taken at the other cards below
    set result [dict create options $options found $found cards $cards rows [dict create] taken ""]
    if {[llength $setting] > 0} {
        set figures [cure_checks $spec $core_text $top_text $checked $copy_tops $setting [file join $folder check]]
        set thd [cure_thd $spec $sizes $core_text $top_text \
            [dict filter $copies key *_$design] [file join $folder thd]]
        foreach {copy -} $checked {
            set rows [cure_rows $figures $copy $corners $hot $supply]
            set junction [candidate_figures [dict get $figures check_[lindex $hot 0]] $copy 0 [lindex $hot 0]]
            set values [dict create rows $rows thd {} margin {} j_pw [dict get $junction j_pw] i_mn3 [dict get $junction i_mn3]]
            if {[dict exists $thd $copy]} {
                dict set values thd [dict get $thd $copy]
                dict set values margin [cure_margin $rows [dict get $thd $copy] $gain_limits $fh_limit]
            }
            dict set result rows $copy $values
        }
    }

    set best [cure_choose [dict keys $options] [dict get $result rows] $design]
    dict set result taken $best
    set junction_of [dict create]
    if {$best eq ""} {
        return $result
    }

    # Leakage scan of the option taken
    set option [dict get $options $best]
    set vb [dict get $found $best vb]
    set checked {}
    set setting {}
    set copies [dict create]
    set copy_tops [dict create]
    foreach factor $cure_factors {
        set copy f[string map {. p} $factor]
        lappend checked $copy [dict get $option changes]
        lappend setting $copy $vb
        dict set copy_tops $copy [dict get $option units]
        dict set junction_of $copy [dict create card pw2dn leak $factor]
        dict set copies $copy [list [dict get $option changes] [dict get $option units] $vb]
    }
    set figures [cure_checks $spec $core_text $top_text $checked $copy_tops $setting [file join $folder scan check]]

    # The scan's copy at the card of record is the option taken at g1, so only the bound is added
    set bound ${best}_b20v0
    dict set junction_of $bound [dict create card pw2dn_pfet_20v0 leak 1]
    dict set copies $bound [list [dict get $option changes] [dict get $option units] $vb]
    set thd [cure_thd $spec $sizes $core_text $top_text $copies [file join $folder scan thd]]
    set junction_of [dict create]
    set scan [dict create]
    foreach factor $cure_factors {
        set copy f[string map {. p} $factor]
        dict set scan $factor [dict create rows [cure_rows $figures $copy $corners $hot $supply] thd [dict get $thd $copy]]
    }
    dict set result scan $scan
    foreach {copy thd_worst} [list ${best}_g1 [dict get $thd f1] $bound [dict get $thd $bound]] {
        dict set result rows $copy thd $thd_worst
        dict set result rows $copy margin [cure_margin [dict get $result rows $copy rows] $thd_worst $gain_limits $fh_limit]
    }
    return $result
}

# The leakage factor of the scan at which each row first fails, or "" where none does
proc sizing::first_failures {scan gain_limits fh_limit} {
    variable bias_limit
    variable fl_limit
    variable thd_limit
    lassign $gain_limits low high
    set first [dict create bias "" thd "" f_low "" f_high "" gain ""]
    foreach factor [lsort -real [dict keys $scan]] {
        set values [dict get $scan $factor]
        set rows [dict get $values rows]
        set fails [dict create \
            bias [expr {[lindex [dict get $rows bias] 0] > $bias_limit}] \
            thd [expr {[lindex [dict get $values thd] 0] > $thd_limit}] \
            f_low [expr {[lindex [dict get $rows fl] 0] > $fl_limit}] \
            f_high [expr {[lindex [dict get $rows fh] 0] < $fh_limit}] \
            gain [expr {[lindex [dict get $rows gain_low] 0] < $low || [lindex [dict get $rows gain_high] 0] > $high}]]
        dict for {row failed} $fails {
            if {$failed && [dict get $first $row] eq ""} {dict set first $row $factor}
        }
    }
    return $first
}

# REPORT
proc sizing::cure_report {spec sizes study} {
    variable cure_factors
    set design g$::junction::design_leak
    set unit [expr {([dict get $sizes cap_w] + 0.15) * ([dict get $sizes cap_l] + 0.15)}]
    set text "MN2's isolated p-well is node in, and its junction to the deep n-well leaks into it. The card of\
record is the kit's generic isolated p-well card with rs = 0 (models/pw2dn.spice), and the sizing holds\
every row with its js and jsw at $::junction::design_leak times. The 20 V pfet's drain card (models/pw2dn_pfet_20v0.spice),\
with 150 times the js and an eg of 0.65 eV, is the pessimistic bound. The island is predicted from MN2's\
size with the geometry that layout/core.tcl draws, as a tap ring of (L + $::junction::ring_over_l) by\
(W + $::junction::ring_over_w) um and a p-well [format %.2f [junction::margin]] um\
past it on every side.\n\n"
    append text "Each option below takes the highest V_B at which f_L meets the ceiling of\
[format %g [dict get $sizes fl_ceiling]] Hz at every hot corner with the junction at $::junction::design_leak times the\
card of record, and is then run at that V_B at every corner with each card. Bias is the worst |Vout - VDD/2|,\
f_L the worst at the hot corners, f_H the least and gain the range of the .ac peak, all over every corner\
at nominal capacitors. THD is the worst at the hot corners with the capacitors low, with no mismatch\
and with MN3's and MN2's thresholds [format %g $::sizing::sigmas] sigma in both directions. The margin is the least\
distance to a limit as a fraction of that limit, or of the gain window for the gain. MIM area counts the drawn plates.\n\n"
    append text "| option | tie | MN2 W/L (um) | C_F units | MIM area (um2) | V_B (V) | card | bias (mV) | THD (%) | f_L (Hz) | f_H (kHz) | gain (dB) | p-well current at [lindex [hot_corners [dict get $spec corners]] 0] (A) | margin |\n"
    append text "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|\n"
    dict for {label option} [dict get $study options] {
        lassign [dict get $option units] cin cf
        lassign [dict get $option changes mn2] w l
        set head "| $label | [dict get $option tie] | $w/$l | $cf | [format %.0f [expr {($cin + $cf) * $unit}]] |"
        set vb [dict get $study found $label vb]
        if {$vb eq ""} {
            append text "$head none | | | | [format %.1f [dict get $study found $label floor]] at V_B = 0 | | | | |\n"
            continue
        }
        foreach {card -} [dict get $study cards] {
            set values [dict get $study rows ${label}_$card]
            set rows [dict get $values rows]
            set thd [expr {[dict get $values thd] eq "" ? "not run" : [format %.3f [lindex [dict get $values thd] 0]]}]
            set margin [expr {[dict get $values margin] eq "" ? "" : [format %.3f [dict get $values margin]]}]
            append text "$head $vb | $card | [format %.1f [lindex [dict get $rows bias] 0]] |\
$thd | [format %.1f [lindex [dict get $rows fl] 0]] |\
[format %.1f [expr {[lindex [dict get $rows fh] 0] / 1000}]] |\
[format %.2f [lindex [dict get $rows gain_low] 0]] to [format %.2f [lindex [dict get $rows gain_high] 0]] |\
[format %.3g [dict get $values j_pw]] | $margin |"
            if {$label eq [dict get $study taken] && $card eq $design} {append text " taken"}
            append text "\n"
        }
    }
    append text "\nThe cards are g1 (the card of record), $design ($::junction::design_leak times its js and jsw) and b20v0 (the\
pfet_20v0 card). The p-well current is positive into node in. THD, and with it the margin, is run at\
the other cards for the option taken only.\n"
    set taken [dict get $study taken]
    if {$taken eq ""} {
        append text "\nNo option meets every row at $::junction::design_leak times the card of record.\n"
        return $text
    }
    set option [dict get $study options $taken]
    append text "\nThe option taken is $taken: the deep n-well tied to [dict get $option tie], MN2 at\
[join [dict get $option changes mn2] /] um and [lindex [dict get $option units] 1] units of C_F, with a margin of\
[format %.3f [dict get $study rows ${taken}_$design margin]] at $::junction::design_leak times the card of record.\n\n"
    append text "Its rows against the leakage of the card of record, at the same V_B:\n\n"
    append text "| js and jsw (x) | bias (mV) | THD (%) | f_L (Hz) | f_H (kHz) | gain (dB) |\n|---|---|---|---|---|---|\n"
    dict for {factor values} [dict get $study scan] {
        set rows [dict get $values rows]
        append text "| $factor | [format %.1f [lindex [dict get $rows bias] 0]] ([lindex [dict get $rows bias] 1]) |\
[format %.3f [lindex [dict get $values thd] 0]] ([lindex [dict get $values thd] 1]) |\
[format %.1f [lindex [dict get $rows fl] 0]] ([lindex [dict get $rows fl] 1]) |\
[format %.1f [expr {[lindex [dict get $rows fh] 0] / 1000}]] |\
[format %.2f [lindex [dict get $rows gain_low] 0]] to [format %.2f [lindex [dict get $rows gain_high] 0]] |\n"
    }
    set first [first_failures [dict get $study scan] [dict get $spec gain] [lindex [dict get $spec band] 1]]
    append text "\n| row | first fails at (x) |\n|---|---|\n"
    dict for {row factor} $first {
        append text "| $row | [expr {$factor eq "" ? "beyond [lindex $cure_factors end]" : $factor}] |\n"
    }
    return $text
}
