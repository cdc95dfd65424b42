package provide fesgate::step4 1.0

# STEP 4: C_IN
namespace eval sizing {
    variable thd_limit 1.0                      ;# %, the thd row
    variable thd_margin 0.8                     ;# worst case THD against the limit
    variable sigmas 3                           ;# threshold mismatch of MN3 and MN2 in the worst case
    variable sweep_cin {10e-15 20e-15 50e-15 100e-15 200e-15 500e-15 1e-12 2e-12 5e-12 10e-12 20e-12}   ;# F
    variable sweep_tones {10 20 50 100 200 300 500 1000}     ;# Hz, THD against the tone
    variable cf_unit_counts {1 2 3 4 6 8 12 16}   ;# units of C_F, C_IN at ten times
    variable passes 3                           ;# of steps 3 and 4 together
}

# A corner's header with the MIM capacitors at the kit's corner cap (nom, low or high). The kit
# offers cap low and high only together with the resistor corners, so the process section is
# taken with its capacitor parameters swapped.
proc sizing::cap_header {title corner cap} {
    if {$cap eq "nom"} {
        return [deck_header $title $corner]
    }
    lassign [sim::corner $corner] process temperature
    return "* $title at $corner with the capacitors $cap\n[sim::model_lines $process $cap][junction::model_lines].temp $temperature\n.options gmin=$::sim::gmin\n"
}

# The core with MN2's threshold moved by shift volts, as a source in series with its gate
proc sizing::core_mn2_shift {core_text shift} {
    set pattern {(?n)^(XMN2\s+\S+\s+)(\S+)(\s)}
    if {![regexp $pattern $core_text -> - gate]} {
        error "sizing: the core netlist has no XMN2"
    }
    set text [regsub $pattern $core_text "\\1mn2_gate\\3"]
    set end [string last "\n.ends" $text]
    return "[string range $text 0 $end]vmn2_shift mn2_gate $gate dc [expr {-$shift}]\n[string range $text [expr {$end + 1}] end]"
}

# THD DECKS
# One deck holds every copy, each a dict of label, core (changes), units (see top_with), vb, and
# optionally shift (MN2's threshold) and amplitude. Where amplitude is missing the copy is
# levelled: a pass at the bench's probe amplitude, then passes scaled to the bench's target. Each
# tone of tones runs its own transient, printed as LABEL_TONE_FIGURE, and ac adds the band of
# every copy as LABEL_fl, LABEL_fh and LABEL_peak. The transients keep the thd testbench's window
# and grid, with the solver's step held to benches::search_maximum.
proc sizing::thd_deck {header core_text top_text copies tones supply load ac} {
    set text $header
    foreach copy $copies {
        set label [dict get $copy label]
        set core [core_with $core_text core_$label [dict get $copy core]]
        if {[dict exists $copy shift]} {
            set core [core_mn2_shift $core [dict get $copy shift]]
        }
        append text $core\n
        append text [top_with $top_text top_$label core_$label [dict get $copy units]]\n
        append text "x$label inp_$label out_$label vb_$label vdd 0 top_$label\ncload_$label out_$label 0 $load\n"
        append text "vb_$label vb_$label 0 [dict get $copy vb]\n"
        append text "vinp_$label inp_$label 0 dc 0 ac 1 sin(0 $::benches::probe_amplitude [lindex $tones 0])\n"
        append text [junction_element $label [dict get $copy core] x$label.in out_$label vdd]
    }
    append text "vdd vdd 0 $supply\n\n.control\n[benches::harmonic_function]"
    if {$ac} {
        append text "ac dec $::sizing::ac_points $::sizing::ac_start $::sizing::ac_stop\n"
        foreach copy $copies {
            append text [band_control out_[dict get $copy label] [dict get $copy label]]
        }
        append text "destroy all\n"
    }
    foreach tone $tones {
        lassign [benches::window $tone] step stop start
        set maximum [benches::search_maximum $tone]
        set levelled 0
        foreach copy $copies {
            set label [dict get $copy label]
            if {[dict exists $copy amplitude]} {
                append text "set amplitude_$label = [dict get $copy amplitude]\n"
            } else {
                append text "set amplitude_$label = $::benches::probe_amplitude\n"
                set levelled 1
            }
        }
        set count [expr {$levelled ? $::benches::passes : 1}]
        set probes [lmap copy $copies {expr {"v(out_[dict get $copy label]) v(inp_[dict get $copy label])"}}]
        for {set pass 0} {$pass < $count} {incr pass} {
            if {$pass > 0} {append text "destroy all\n"}
            foreach copy $copies {
                set label [dict get $copy label]
                append text "alter @vinp_$label\[sin\] = \[ 0 \$amplitude_$label $tone \]\n"
            }
            append text "tran $step $stop $start $maximum\nlinearize [join $probes]\n"
            foreach copy $copies {
                set label [dict get $copy label]
                if {[dict exists $copy amplitude] || $pass == $count - 1} continue
                append text "let scaled = \$amplitude_$label * $::benches::target_mvpp / (2000 * harmonic(v(out_$label), time, $tone))\n"
                append text "set amplitude_$label = \"\$&scaled\"\n"
            }
        }
        foreach copy $copies {
            set label [dict get $copy label]
            set name ${label}_[string map {. p} $tone]
            foreach {figure value} [list \
                    h1 "harmonic(v(out_$label), time, $tone)" \
                    h2 "harmonic(v(out_$label), time, [expr {2 * $tone}])" \
                    h3 "harmonic(v(out_$label), time, [expr {3 * $tone}])" \
                    source "harmonic(v(inp_$label), time, $tone)"] {
                append text "let value = $value\necho \"${name}_$figure = \$&value\"\n"
            }
        }
        append text "destroy all\n"
    }
    append text ".endc\n.end\n"
    return $text
}

# Figures of one copy at one tone, with THD by Equation 1 up to the third harmonic, the output
# fundamental in mVpp and gain by Equation 2 of the PFGA paper, Section 6
proc sizing::thd_figures {figures label tone corner} {
    set name ${label}_[string map {. p} $tone]
    set values [dict create]
    foreach figure {h1 h2 h3 source} {
        if {![dict exists $figures ${name}_$figure]} {
            error "sizing: figure ${name}_$figure is missing from the step 4 run at $corner"
        }
        dict set values $figure [dict get $figures ${name}_$figure]
    }
    set h1 [dict get $values h1]
    if {!($h1 > 0) || !([dict get $values source] > 0)} {
        error "sizing: copy $label at $tone Hz has no fundamental at $corner"
    }
    dict set values thd [expr {100.0 * hypot([dict get $values h2], [dict get $values h3]) / $h1}]
    dict set values level [expr {2000.0 * $h1}]
    dict set values gain_db [expr {20.0 * log10($h1 / [dict get $values source])}]
    return $values
}

# V_B settings of the THD search: the grid of step 3 from two steps below V_B to two above
proc sizing::vb_near {vb} {
    set near {}
    foreach setting [vb_grid] {
        if {abs($setting - $vb) <= 2 * $::sizing::vb_step + 1e-9} {lappend near $setting}
    }
    return $near
}

# THD AT THE HOT CORNERS
# The levelled THD of the design at the V_B settings near its own, at every hot corner with the
# MIM capacitors at nom and low, each also with MN3's threshold 3 sigma low and MN2's either way,
# and with the capacitors low also MN3's 3 sigma high. The ceiling is the worst hot f_L at the
# highest V_B whose worst case meets the margin, rounded up to 0.1 Hz so that step 3 takes that V_B
# again.
proc sizing::thd_cases {spec sizes core_text top_text folder} {
    variable sigmas
    set supply [dict get $spec supply]
    set load [dict get $spec load]
    set seed [dict get $spec seed]
    set tone [dict get $spec tone]
    set hot [hot_corners [dict get $spec corners]]
    set changes [device_sizes $sizes]
    set units [units_of $sizes]
    set vbs [vb_near [dict get $sizes vb]]
    set mn3 [mismatch::sigma_vth nfet [dict get $sizes mn3_w] [dict get $sizes mn3_l]]
    set mn2 [mismatch::sigma_vth nfet [dict get $sizes mn2_w] [dict get $sizes mn2_l]]
    # MN3's threshold high lowers f_L, so with the capacitors nominal it is left out
    set copies [dict create nom {} low {}]
    foreach vb $vbs {
        set label v[string map {. p} $vb]
        set raised [expr {$vb + $sigmas * $mn3}]
        set lowered [expr {$vb - $sigmas * $mn3}]
        set copy [dict create label $label core $changes units $units vb $vb]
        set low_mn3 [list $copy \
            [dict merge $copy [dict create label ${label}_high vb $raised shift [expr {$sigmas * $mn2}]]] \
            [dict merge $copy [dict create label ${label}_low vb $raised shift [expr {-$sigmas * $mn2}]]]]
        dict lappend copies nom {*}$low_mn3
        dict lappend copies low {*}$low_mn3 \
            [dict merge $copy [dict create label ${label}_up_high vb $lowered shift [expr {$sigmas * $mn2}]]] \
            [dict merge $copy [dict create label ${label}_up_low vb $lowered shift [expr {-$sigmas * $mn2}]]]
    }
    set jobs {}
    foreach corner $hot {
        foreach cap {nom low} {
            lappend jobs [list ${corner}_$cap [file join $folder $corner $cap] \
                [thd_deck [cap_header "step 4 THD" $corner $cap] $core_text $top_text [dict get $copies $cap] \
                    [list $tone] $supply $load 1] \
                $seed {}]
        }
    }
    set figures [pool::run $jobs]

    # corners holds the nominal case, cases every case at every corner
    set corners [dict create]
    set cases [dict create]
    foreach vb $vbs {
        set label v[string map {. p} $vb]
        set case [list 0.0 ""]
        set hottest 0.0
        foreach corner $hot {
            foreach cap {nom low} {
                foreach {suffix name} {"" nominal _high high _low low _up_high up_high _up_low up_low} {
                    if {$cap eq "nom" && [string match up_* $name]} continue
                    set run [dict get $figures ${corner}_$cap]
                    set values [thd_figures $run $label$suffix $tone $corner]
                    dict set values fl [dict get $run $label${suffix}_fl]
                    dict set cases $vb $corner $cap $name $values
                    if {[dict get $values thd] > [lindex $case 0]} {set case [list [dict get $values thd] "$corner $cap $name"]}
                }
            }
            dict set corners $corner $vb [dict get $cases $vb $corner nom nominal]
            set hottest [expr {max($hottest, [dict get $corners $corner $vb fl])}]
        }
        dict set cases $vb worst $case
        dict set cases $vb hot_fl $hottest
    }
    set vb [format %.3f [dict get $sizes vb]]
    set worst [lindex [dict get $cases $vb worst] 1 0]
    lassign [thd_ceiling $cases $vbs] best met ceiling
    return [dict create corners $corners worst $worst cases $cases vbs $vbs vb $vb taken $best met $met \
        sigma_mn3 $mn3 sigma_mn2 $mn2 ceiling $ceiling]
}

# The highest V_B of vbs whose worst case THD meets the margin, whether one does, and the ceiling:
# that V_B's worst hot f_L rounded up to 0.1 Hz. Where none meets it, the lowest V_B stands.
proc sizing::thd_ceiling {cases vbs} {
    variable thd_limit
    variable thd_margin
    set best ""
    foreach setting [lsort -real $vbs] {
        if {[lindex [dict get $cases $setting worst] 0] <= $thd_margin * $thd_limit} {set best $setting}
    }
    set met [expr {$best ne ""}]
    if {!$met} {set best [lindex [lsort -real $vbs] 0]}
    return [list $best $met [expr {ceil(10.0 * [dict get $cases $best hot_fl]) / 10.0}]]
}

# TREND SWEEPS
# THD against C_IN with ideal capacitors, C_F at a tenth, and against the tone with the design's
# own capacitors, both at a fixed source amplitude at the worst hot corner
proc sizing::thd_sweeps {spec sizes core_text top_text corner amplitude folder} {
    variable sweep_cin
    variable sweep_tones
    set supply [dict get $spec supply]
    set load [dict get $spec load]
    set tone [dict get $spec tone]
    set ratio [dict get $spec ratio]
    set changes [device_sizes $sizes]
    set vb [dict get $sizes vb]
    set copies {}
    set index 0
    foreach cin $sweep_cin {
        lappend copies [dict create label c$index core $changes vb $vb amplitude $amplitude \
            units [list ideal $cin [expr {$cin / $ratio}]]]
        incr index
    }
    set design [dict create label design core $changes vb $vb amplitude $amplitude \
        units [units_of $sizes]]
    set jobs [list \
        [list cin [file join $folder sweep cin] \
            [thd_deck [deck_header "step 4 C_IN sweep" $corner] $core_text $top_text $copies [list $tone] $supply $load 1] \
            [dict get $spec seed] {}] \
        [list tones [file join $folder sweep tones] \
            [thd_deck [deck_header "step 4 tone sweep" $corner] $core_text $top_text [list $design] $sweep_tones $supply $load 1] \
            [dict get $spec seed] {}]]
    set figures [pool::run $jobs]
    set by_cin {}
    set index 0
    foreach cin $sweep_cin {
        set values [thd_figures [dict get $figures cin] c$index $tone $corner]
        lappend by_cin [dict merge $values [dict create cin $cin fl [dict get $figures cin c${index}_fl]]]
        incr index
    }
    set by_tone {}
    foreach sweep $sweep_tones {
        lappend by_tone [dict merge [thd_figures [dict get $figures tones] design $sweep $corner] [dict create tone $sweep]]
    }
    return [dict create cin $by_cin tones $by_tone fl [dict get $figures tones design_fl]]
}

# Index of the largest THD of a sweep, and whether THD rises to it and falls after it
proc sizing::peak_of {rows} {
    set top 0
    set index 0
    foreach row $rows {
        if {[dict get $row thd] > [dict get [lindex $rows $top] thd]} {set top $index}
        incr index
    }
    set rises [expr {$top > 0}]
    set falls [expr {$top < [llength $rows] - 1}]
    for {set k 1} {$k <= $top} {incr k} {
        if {[dict get [lindex $rows $k] thd] < [dict get [lindex $rows [expr {$k - 1}]] thd]} {set rises 0}
    }
    for {set k [expr {$top + 1}]} {$k < [llength $rows]} {incr k} {
        if {[dict get [lindex $rows $k] thd] > [dict get [lindex $rows [expr {$k - 1}]] thd]} {set falls 0}
    }
    return [list $top $rises $falls]
}

# UNITS OF C_F
# Every count of C_F units with the devices of sizes, at the highest V_B that meets the ceiling at
# every hot corner, then checked at every corner. The smallest count is taken that keeps MN3 in
# weak inversion, the junction currents at in at most a tenth of MN3's current at every corner
# below the hot ones, and f_H above the band at every corner, or else the least such share.
proc sizing::unit_scan {spec sizes core_text top_text rows ceiling folder} {
    variable cf_unit_counts
    set ratio [dict get $spec ratio]
    set changes {}
    set tops [dict create]
    set lengths [dict create]
    foreach count $cf_unit_counts {
        lappend changes u$count [device_sizes $sizes]
        dict set tops u$count [list [expr {$ratio * $count}] $count]
        dict set lengths u$count [dict get $sizes mn3_l]
    }
    set found [vb_search $spec $core_text $top_text $changes $tops $ceiling [file join $folder units search]]
    set checks [corner_checks $spec $core_text $top_text $changes $tops $found $lengths $rows [file join $folder units check]]
    set top [lindex [dict get $spec band] 1]
    set hot [hot_corners [dict get $spec corners]]
    set result [dict create]
    foreach count $cf_unit_counts {
        set values [dict merge [dict create count $count] [dict get $found u$count]]
        if {[dict exists $checks u$count]} {
            set values [dict merge $values [dict get $checks u$count]]
            set least Inf
            dict for {corner figures} [dict get $values corners] {
                if {[dict get $figures fh] < $least} {
                    set least [dict get $figures fh]
                    set at $corner
                }
            }
            dict set values fh [list $least $at]
            set cold [cold_share [dict get $values corners] $hot]
            dict set values cold $cold
            dict set values share [lindex $cold 0]
            dict set values ok [expr {[lindex [dict get $values passes] 0] && [lindex $cold 0] <= $::sizing::current_share
                && $least >= $top}]
        } else {
            dict set values ok 0
        }
        dict set result $count $values
    }
    return $result
}

# The largest junction share at in over the corners that are not hot, as {share corner}
proc sizing::cold_share {corners hot} {
    set cold [list 0.0 ""]
    dict for {corner figures} $corners {
        if {$corner ni $hot && [dict get $figures leakage_share] > [lindex $cold 0]} {
            set cold [list [dict get $figures leakage_share] $corner]
        }
    }
    if {[lindex $cold 1] eq ""} {
        error "sizing: no corner below the hot ones to hold the junction share at"
    }
    return $cold
}

proc sizing::choose_units {scan} {
    dict for {count values} $scan {
        if {[dict get $values ok]} {return $count}
    }
    set best ""
    dict for {count values} $scan {
        if {![dict exists $values share] || ![lindex [dict get $values passes] 0]} continue
        if {$best eq "" || [dict get $values share] < [dict get $scan $best share]} {set best $count}
    }
    if {$best eq ""} {
        error "sizing: step 4 finds no count of C_F units with MN3 in weak inversion at every corner"
    }
    return $best
}

# One pass of step 4 on the sizes that step 3 took: the ceiling from THD, then the units of C_F
# at that ceiling
proc sizing::step4 {spec sizes core_text top_text rows folder} {
    set cases [thd_cases $spec $sizes $core_text $top_text [file join $folder thd]]
    set ceiling [dict get $cases ceiling]
    set scan [unit_scan $spec $sizes $core_text $top_text $rows $ceiling $folder]
    return [dict create cases $cases ceiling $ceiling scan $scan units [choose_units $scan]]
}

# REPORT
proc sizing::step4_report {spec passes settled design sweeps sizes} {
    variable thd_limit
    variable thd_margin
    variable sigmas
    set tone [dict get $spec tone]
    set worst [dict get $design worst]
    set low_edge [lindex [dict get $spec band] 0]

    # Trend against C_IN
    set rows [dict get $sweeps cin]
    lassign [peak_of $rows] top rises falls
    set amplitude [dict get $design corners $worst [dict get $design vb] source]
    set text "THD is Equation 1 of the PFGA paper (Section 6) up to the third harmonic, from the\
fundamental and harmonics of a transient at $tone Hz over [set ::benches::window_cycles] whole cycles after\
[set ::benches::settle_cycles] cycles of settling, as in the thd testbench, but with the solver's step held to\
1/$::benches::search_points of a cycle against the testbench's 1/$::benches::cycle_points. On the spike\
design that moved THD by 1 % of itself or less and took a third of the time. The sweep below is the study\
of Table 3 of the paper, at $worst, the hot corner of the worst case below. C_IN and C_F are ideal\
capacitors at the ratio of [dict get $spec ratio], the devices and V_B are those of sizing.tcl, and the source\
amplitude is fixed at [format %.3f [expr {1000 * $amplitude}]] mV, the one that gives about\
$::benches::target_mvpp mVpp out in the design.\n\n"
    append text "| C_IN (pF) | C_F (fF) | f_L (Hz) | fundamental (mVpp) | second (uV) | third (uV) | THD (%) |\n|---|---|---|---|---|---|---|\n"
    foreach row $rows {
        append text "| [format %g [expr {1e12 * [dict get $row cin]}]] | [format %g [expr {1e15 * [dict get $row cin] / [dict get $spec ratio]}]] |\
[format %.4g [dict get $row fl]] | [format %.2f [dict get $row level]] | [format %.2f [expr {1e6 * [dict get $row h2]}]] |\
[format %.2f [expr {1e6 * [dict get $row h3]}]] | [format %.3f [dict get $row thd]] |\n"
    }
    set peak [lindex $rows $top]
    append text "\nTHD [expr {$rises ? "rises" : "does not rise steadily"}] to [format %.2f [dict get $peak thd]] % at\
C_IN = [format %g [expr {1e12 * [dict get $peak cin]}]] pF, where f_L is [format %.0f [dict get $peak fl]] Hz,\
and [expr {$falls ? "falls" : "does not fall steadily"}] beyond it, as f_L moves below the tone and the\
feedback's low-pass removes the buffer's current from node in.\n"

    # Trend against the tone
    set rows [dict get $sweeps tones]
    lassign [peak_of $rows] top
    set peak [lindex $rows $top]
    append text "\nWith the design's own capacitors ([dict get $sizes cin_units] and [dict get $sizes cf_units] MIM\
units of [dict get $sizes cap_w] x [dict get $sizes cap_l] um) at the same corner and amplitude, f_L is\
[format %.1f [dict get $sweeps fl]] Hz and THD against the tone is:\n\n"
    append text "| tone (Hz) | fundamental (mVpp) | THD (%) |\n|---|---|---|\n"
    foreach row $rows {
        append text "| [dict get $row tone] | [format %.2f [dict get $row level]] | [format %.3f [dict get $row thd]] |\n"
    }
    set below [expr {[dict get $peak tone] < $low_edge}]
    append text "\nThe THD peak lies at [dict get $peak tone] Hz, [expr {$below ? "below" : "not below"}] the band's lower\
edge of $low_edge Hz.\n"

    # Levelled THD at the hot corners and the worst case
    set vbs [dict get $design vbs]
    append text "\nAt the test level, with the source set for about $::benches::target_mvpp mVpp out as in the thd\
testbench, THD of the design's sizes at the hot corners and at V_B near its own is, as THD (%) at f_L (Hz):\n\n"
    append text "| corner | [join [lmap vb $vbs {expr {"V_B = $vb V"}}] { | }] |\n|---|[string repeat ---| [llength $vbs]]\n"
    dict for {corner settings} [dict get $design corners] {
        append text "| $corner |"
        foreach vb $vbs {
            set values [dict get $settings $vb]
            append text " [format %.3f [dict get $values thd]] at [format %.1f [dict get $values fl]] |"
        }
        append text "\n"
    }
    append text "\nEach hot corner is then run with the MIM capacitors at the kit's nominal and low corners, and each\
of those with MN3's threshold [format %g $sigmas] sigma low ([format %.2f [expr {1000 * $sigmas * [dict get $design sigma_mn3]}]] mV,\
as a higher gate) and MN2's [format %g $sigmas] sigma high or low\
([format %.2f [expr {1000 * $sigmas * [dict get $design sigma_mn2]}]] mV, a source in series with its gate).\
With the capacitors low MN3's threshold is also taken [format %g $sigmas] sigma high, with MN2's either way. The\
worst of the [expr {8 * [dict size [dict get $design corners]]}] cases at each V_B:\n\n"
    append text "| V_B (V) | worst case THD (%) | case | worst hot f_L, nominal (Hz) | meets [format %g [expr {$thd_margin * $thd_limit}]] % |\n|---|---|---|---|---|\n"
    foreach vb $vbs {
        set row [dict get $design cases $vb]
        lassign [dict get $row worst] thd case
        lassign $case corner cap name
        set mismatch [dict get {nominal "no mismatch" high "MN3 low and MN2 high" low "MN3 low and MN2 low"
            up_high "MN3 high and MN2 high" up_low "MN3 high and MN2 low"} $name]
        set words "$corner, capacitors $cap, $mismatch"
        append text "| $vb | [format %.3f $thd] | $words | [format %.1f [dict get $row hot_fl]] |\
[expr {$thd <= $thd_margin * $thd_limit ? "yes" : "no"}] |\n"
    }
    if {[dict get $design met]} {
        append text "\nThe highest V_B whose worst case meets [format %g $thd_margin] of the THD limit is [dict get $design taken] V,\
and its worst hot f_L gives the ceiling of [format %g [dict get $design ceiling]] Hz.\n"
    } else {
        append text "\nNo V_B from [lindex $vbs 0] V up meets [format %g $thd_margin] of the THD limit in the worst case, so the\
ceiling is the worst hot f_L at [lindex $vbs 0] V, [format %g [dict get $design ceiling]] Hz, and the margin is missed.\n"
    }

    # Passes of steps 3 and 4
    append text "\nEach pass runs step 3 at the ceiling and C_F it is given, then step 4 on the sizes taken. Step 4\
takes the f_L ceiling from the THD search above, and it then runs every\
count of C_F units at the highest V_B that meets that ceiling at every hot corner and takes the smallest count at which\
MN3 stays in weak inversion, the junction currents at node in are at most [format %g $::sizing::current_share] of MN3's\
at every corner below [lindex [sim::corner [lindex [hot_corners [dict get $spec corners]] 0]] 1] C, and f_H stays above\
[lindex [dict get $spec band] 1] Hz at every corner. The loop ends when step 4 gives back the ceiling and the count that step 3 used,\
or after $::sizing::passes passes.\n\n"
    append text "| pass | ceiling used (Hz) | C_F units used | MN2, MN3 L (um) | MP2 L (um) | V_B (V) | worst case THD (%) | ceiling found (Hz) | C_F units found | V_B found (V) |\n|---|---|---|---|---|---|---|---|---|---|\n"
    foreach entry $passes {
        set used [dict get $entry sizes]
        set step4 [dict get $entry step4]
        set cases [dict get $step4 cases]
        set units [dict get $step4 units]
        append text "| [dict get $entry pass] | [format %g [dict get $used fl_ceiling]] | [dict get $used cf_units] |\
[dict get $used mn3_l] | [dict get $used mp2_l] | [dict get $used vb] |\
[format %.3f [lindex [dict get $cases cases [dict get $cases vb] worst] 0]] | [format %g [dict get $step4 ceiling]] |\
$units | [dict get $step4 scan $units vb] |\n"
    }
    append text "\n[expr {$settled ? "The loop settled." : "The loop did not settle within $::sizing::passes passes, and the last pass's ceiling and C_F are kept."}]\
The count scan of the last pass, at its ceiling of [format %g [dict get [lindex $passes end] step4 ceiling]] Hz:\n\n"
    append text "| C_F units | C_IN (pF) | V_B (V) | worst hot f_L (Hz) | worst MP2 share | worst junction share | worst junction share below the hot corners | least f_H (kHz) | passes |\n|---|---|---|---|---|---|---|---|---|\n"
    set unit_ff [unit_cap_ff $sizes]
    dict for {count values} [dict get [lindex $passes end] step4 scan] {
        set row "| $count | [format %.2f [expr {[dict get $spec ratio] * $count * $unit_ff / 1000}]] |"
        if {[dict get $values vb] eq ""} {
            append row " none | [format %.1f [dict get $values floor]] at V_B = 0 | | | | | no |"
        } else {
            lassign [dict get $values fh] fh at
            append row " [dict get $values vb] | [share_text [dict get $values worst fl]] |\
[share_text [dict get $values worst mp2]] | [share_text [dict get $values worst leakage]] |\
[share_text [dict get $values cold]] | [format %.1f [expr {$fh / 1000}]] ($at) | [expr {[dict get $values ok] ? "yes" : "no"}]"
            if {$count == [dict get $sizes cf_units]} {append row ", taken"}
            append row " |"
        }
        append text "$row\n"
    }
    return $text
}
