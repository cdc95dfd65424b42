package provide fesgate::start 1.0

# STARTING SIZES
# Where a design has no sizing.tcl of its own, the sizes that steps 2 to 4 start from are derived
# from the spec and the step 1 tables.
namespace eval start {
    variable typical tt_27              ;# corner of the switching point
    variable inverter_length 8.0        ;# um, MN1 and MP1, from the inverter length study
    variable droop_db 0.1               ;# gain lost to f_L at the band's lower edge
    variable vb_least 0.04              ;# V, least V_B the capacitors must leave room for
    variable cf_first 2                 ;# units of C_F tried first
    variable side_least 10.0            ;# um, MIM unit side
    variable side_most 30.0
    variable side_grid 0.5
    variable supply_share 0.4           ;# worst inverter current against the supply row
    variable fh_margin 2.0              ;# hand f_H against the band's upper edge
    variable tie out
}

# SPEC CHECKS
# The limits that need no table, so that a spec is refused before anything runs
proc start::check_spec {spec} {
    variable typical
    set ratio [dict get $spec ratio]
    if {![regexp {^[1-9][0-9]{0,3}$} $ratio]} {
        error "ratio: '$ratio' is not a whole number, so C_IN at that ratio to the units of C_F that step 4\
scans from 1 up is no whole count of units"
    }
    lassign [dict get $spec gain] low high
    set ideal [expr {20.0 * log10($ratio)}]
    if {$ideal < $low || $ideal > $high} {
        error "gain: a ratio of $ratio gives [format %.2f $ideal] dB, outside the window of $low to $high dB"
    }
    set corners [dict get $spec corners]
    if {$typical ni $corners} {
        error "corners: there is no $typical, at which the inverter's switching point is set"
    }
    set hot [sizing::hot_corners $corners]
    if {[llength $hot] == [llength $corners]} {
        error "corners: every corner is at [lindex [sim::corner [lindex $corners 0]] 1] C, so step 4 has no corner\
below the hot ones"
    }
    return
}

# Lengths of every device, and the widths of the buffer
proc start::lengths {} {
    variable inverter_length
    set buffer [tcl::mathfunc::max {*}$::sizing::buffer_lengths]
    set mp2 [tcl::mathfunc::max {*}$::sizing::mp2_lengths]
    return [dict create mn1_l $inverter_length mp1_l $inverter_length \
        mn2_w $::sizing::min_w mn2_l $buffer mn3_w $::sizing::min_w mn3_l $buffer \
        mp2_w $::sizing::min_w mp2_l $mp2]
}

# TABLES
# One curve of the step 1 rows, as {vgs id gm} with vgs rising
proc start::curve {rows corner kind length} {
    set curve {}
    foreach row $rows {
        lassign $row at row_kind row_length vgs id gm
        if {$at eq $corner && $row_kind eq $kind && $row_length == $length} {
            lappend curve [list $vgs $id $gm]
        }
    }
    if {[llength $curve] < 2} {
        error "start: step 1 has no $kind of L = $length um at $corner"
    }
    return [lsort -real -index 0 $curve]
}

# I_D or g_m of a curve (column 1 or 2) at vgs, interpolated in the log between sweep points
proc start::at {curve column vgs} {
    set first [lindex $curve 0 0]
    set last [lindex $curve end 0]
    if {$vgs < $first - 1e-9 || $vgs > $last + 1e-9} {
        error "start: V_GS = $vgs V lies outside the step 1 sweep"
    }
    set previous [lindex $curve 0]
    foreach point [lrange $curve 1 end] {
        if {[lindex $point 0] >= $vgs - 1e-12} {
            lassign $previous v0 - -
            set v1 [lindex $point 0]
            set y0 [lindex $previous $column]
            set y1 [lindex $point $column]
            if {!($y0 > 0) || !($y1 > 0)} {
                error "start: step 1 has no positive value near V_GS = $vgs V"
            }
            set fraction [expr {$v1 > $v0 ? ($vgs - $v0) / ($v1 - $v0) : 0.0}]
            return [expr {exp(log($y0) + (log($y1) - log($y0)) * $fraction)}]
        }
        set previous $point
    }
}

# F_L CEILING
# A first-order high-pass loses droop_db at the band's lower edge where f_L lies a factor
# 1/sqrt(10^(droop/10) - 1) below it.
proc start::ceiling {spec} {
    variable droop_db
    set low [lindex [dict get $spec band] 0]
    set factor [expr {1.0 / sqrt(pow(10.0, $droop_db / 10.0) - 1.0)}]
    return [list [expr {floor(10.0 * $low / $factor) / 10.0}] $factor]
}

# f_L of MN3 alone, g_m / (2 pi C_F), at a gate voltage, worst over the hot corners, as {fl corner}
proc start::mn3_fl {rows hot length width vgs cf} {
    set worst [list 0.0 ""]
    foreach corner $hot {
        set gm [expr {$width * [at [curve $rows $corner nfet $length] 2 $vgs]}]
        set fl [expr {$gm / (2 * acos(-1) * $cf)}]
        if {$fl > [lindex $worst 0]} {set worst [list $fl $corner]}
    }
    return $worst
}

# CAPACITORS
# C_F must hold f_L at the ceiling with MN3's gate at vb_least. Two units of the least side are
# tried first; a larger C_F grows the unit up to the largest MIM side, then the count along
# step 4's scan.
proc start::capacitors {spec rows lengths ceiling} {
    variable vb_least
    variable cf_first
    variable side_least
    variable side_most
    variable side_grid
    set hot [sizing::hot_corners [dict get $spec corners]]
    lassign [mn3_fl $rows $hot [dict get $lengths mn3_l] [dict get $lengths mn3_w] $vb_least 1e-15] per_ff corner
    set needed [expr {$per_ff / $ceiling}]
    set counts [lmap count $::sizing::cf_unit_counts {expr {$count >= $cf_first ? $count : [continue]}}]
    foreach count $counts {
        set side [expr {sqrt($needed / (2.0 * $count)) - 0.15}]
        if {$side <= $side_most} {
            set side [expr {max($side_least, ceil($side / $side_grid - 1e-9) * $side_grid)}]
            set side [sizing::size_text $side]
            return [dict create cap_w $side cap_l $side cf_units $count \
                cin_units [expr {[dict get $spec ratio] * $count}] needed_ff $needed corner $corner \
                gm [expr {$per_ff * 2 * acos(-1) * 1e-15}]]
        }
    }
    set most [expr {[lindex $counts end] * 2.0 * pow($side_most + 0.15, 2) / 1000.0}]
    error "band: a lower edge of [lindex [dict get $spec band] 0] Hz puts f_L at [format %g $ceiling] Hz, which needs\
C_F of [format %.3g [expr {$needed / 1000.0}]] pF, more than the [format %.3g $most] pF of [lindex $counts end] units of\
$side_most um that step 4 can scan"
}

# V_B
# The highest V_B of step 3's grid at which MN3 alone holds f_L at the ceiling at every hot corner
proc start::bias {spec rows lengths ceiling cf} {
    set hot [sizing::hot_corners [dict get $spec corners]]
    set taken ""
    foreach vb [sizing::vb_grid] {
        lassign [mn3_fl $rows $hot [dict get $lengths mn3_l] [dict get $lengths mn3_w] $vb $cf] fl corner
        if {$fl > $ceiling} break
        set taken [list $vb $fl $corner]
    }
    if {$taken eq ""} {
        error "band: MN3 alone puts f_L above the ceiling of [format %g $ceiling] Hz even at V_B = 0"
    }
    return $taken
}

# INVERTER
# The switching point of MN1 and MP1 at one corner, where the two table currents at V_DS = VDD/2
# meet, as {vm current gm}
proc start::switching {rows corner length wn wp supply} {
    set nfet [curve $rows $corner nfet $length]
    set pfet [curve $rows $corner pfet $length]
    set previous ""
    foreach point $nfet {
        set vin [lindex $point 0]
        if {$vin > $supply + 1e-9} break
        set difference [expr {log($wn * [at $nfet 1 $vin]) - log($wp * [at $pfet 1 [expr {$supply - $vin}]])}]
        if {$previous ne "" && $difference >= 0 && [lindex $previous 1] < 0} {
            lassign $previous v0 d0
            set vm [expr {$v0 + ($vin - $v0) * (-$d0) / ($difference - $d0)}]
            set current [expr {$wn * [at $nfet 1 $vm]}]
            set gm [expr {$wn * [at $nfet 2 $vm] + $wp * [at $pfet 2 [expr {$supply - $vm}]]}]
            return [list $vm $current $gm]
        }
        set previous [list $vin $difference]
    }
    error "start: MN1 and MP1 do not cross between 0 V and $supply V at $corner"
}

# MP1 against MN1 for the switching point target at the typical corner, then both scaled for a
# target current: supply_share of the supply row at the worst corner, or more where the hand
# f_H, g_m / (2 pi ratio C_L), needs it at the weakest corner
proc start::inverter {spec rows vm} {
    variable typical
    variable inverter_length
    variable supply_share
    variable fh_margin
    set supply [dict get $spec supply]
    set nfet [curve $rows $typical nfet $inverter_length]
    set pfet [curve $rows $typical pfet $inverter_length]
    set ratio_p [expr {[at $nfet 1 $vm] / [at $pfet 1 [expr {$supply - $vm}]]}]

    set points [dict create]
    set most 0.0
    set least Inf
    foreach corner [dict get $spec corners] {
        set point [switching $rows $corner $inverter_length 1.0 $ratio_p $supply]
        dict set points $corner $point
        if {[lindex $point 1] > $most} {set most [lindex $point 1]}
        if {[lindex $point 2] < $least} {
            set least [lindex $point 2]
            set weakest $corner
        }
    }
    set high [lindex [dict get $spec band] 1]
    set load [spec::scaled [dict get $spec load]]
    set gm_needed [expr {$fh_margin * 2 * acos(-1) * [dict get $spec ratio] * $load * $high}]
    set limit [expr {$::sizing::supply_margin * $::sizing::supply_limit}]
    set for_fh [expr {$gm_needed / $least}]
    if {$for_fh * $most > $limit} {
        set reach [expr {$limit / $most * $least / ($fh_margin * 2 * acos(-1) * [dict get $spec ratio] * $load)}]
        error "band: an upper edge of $high Hz needs g_m of [format %.3g $gm_needed] S at $weakest, and with the\
inverter at [format %g [expr {1e6 * $limit}]] uA of the supply row at its worst corner it reaches\
[format %.4g $reach] Hz"
    }
    set scale [expr {max($supply_share * $::sizing::supply_limit / $most, $for_fh)}]
    set wn [expr {max($::sizing::min_w, ceil(100.0 * $scale - 1e-6) / 100.0)}]
    set wp [expr {max($::sizing::min_w, ceil(100.0 * $scale * $ratio_p - 1e-6) / 100.0)}]
    set scaled [dict create]
    dict for {corner -} $points {
        dict set scaled $corner [switching $rows $corner $inverter_length $wn $wp $supply]
    }
    return [dict create mn1_w [sizing::size_text $wn] mp1_w [sizing::size_text $wp] ratio_p $ratio_p \
        points $scaled weakest $weakest gm_needed $gm_needed for_fh [expr {$for_fh > $supply_share * $::sizing::supply_limit / $most}]]
}

# ALL KEYS
# The sizes and the figures the rules used. Every refusal names its key.
proc start::derive {spec rows} {
    variable tie
    variable inverter_length
    check_spec $spec
    set lengths [lengths]
    lassign [ceiling $spec] fl_ceiling factor
    set caps [capacitors $spec $rows $lengths $fl_ceiling]
    set cf [expr {[dict get $caps cf_units] * [sizing::unit_cap_ff $caps] * 1e-15}]
    lassign [bias $spec $rows $lengths $fl_ceiling $cf] vb fl_vb fl_corner
    set vm [expr {[dict get $spec supply] / 2.0 - $vb}]
    set inverter [inverter $spec $rows $vm]

    set sizes [dict merge $lengths [dict create mn1_w [dict get $inverter mn1_w] mp1_w [dict get $inverter mp1_w] \
        vb $vb cap_w [dict get $caps cap_w] cap_l [dict get $caps cap_l] cin_units [dict get $caps cin_units] \
        cf_units [dict get $caps cf_units] fl_ceiling [format %.1f $fl_ceiling] pw_tie $tie]]
    foreach key [sizing::keys] {
        if {![dict exists $sizes $key]} {
            error "start: the rules leave '$key' unset"
        }
        set problem [sizing::check_value $key [dict get $sizes $key]]
        if {$problem ne ""} {
            error "start: the rules give $key [dict get $sizes $key], which $problem"
        }
    }
    set figures [dict create factor $factor caps $caps cf $cf fl_vb $fl_vb fl_corner $fl_corner vm $vm \
        inverter $inverter island [junction::island $sizes]]
    return [dict create sizes $sizes figures $figures]
}

# FROM THE SPEC
# Step 1 runs in a folder of its own with no kept runs, so that a spec refused by a rule leaves
# nothing behind. A refusal names the spec file and the key.
proc start::from_spec {spec path extra} {
    set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] fesgate_start_[pid]]
    set store $::sim::store
    set ::sim::store ""
    set failed [catch {
        check_spec $spec
        derive $spec [gmid::sweep $spec [lengths] $scratch $extra]
    } result]
    set ::sim::store $store
    file delete -force $scratch
    if {$failed} {
        if {[regexp {^(band|ratio|gain|corners): } $result]} {
            error "$path: $result"
        }
        error $result
    }
    return $result
}

# FILES
proc start::write_sizes {path sizes} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel "# Step 2 of fesgate size sets mn1_w, step 3 sets mn2_l, mn3_l, mp2_l and vb, step 4 sets cin_units,\
cf_units and fl_ceiling, the junction study sets pw_tie and may move MN2, the units and vb, and the noise sweep sets\
mp1_w, mp1_l and mn1_l. Every size starts from the rules of sizing.md (\"Starting sizes\"), and cap_w and cap_l stay there."
    foreach key [sizing::keys] {
        puts $channel "$key [dict get $sizes $key]"
    }
    close $channel
}

# Schematics and netlists of the starting sizes, as `fesgate views` makes them
proc start::views {sizes folder name origin} {
    file delete -force $folder
    file mkdir $folder
    schematic::write $sizes $folder $name $origin
    schematic::netlist $folder $name $origin
    return $folder
}

# REPORT
proc start::report {spec sizes figures} {
    variable typical
    variable droop_db
    variable vb_least
    variable cf_first
    variable side_least
    variable side_most
    variable supply_share
    variable fh_margin
    variable inverter_length
    lassign [dict get $spec band] low high
    set supply [dict get $spec supply]
    set ratio [dict get $spec ratio]
    set caps [dict get $figures caps]
    set inverter [dict get $figures inverter]
    set unit [sizing::unit_cap_ff $sizes]
    set hot [sizing::hot_corners [dict get $spec corners]]
    set island [dict get $figures island]

    set text "No sizing.tcl was committed for [dict get $spec name], so the sizes that steps 2 to 4 start from were\
derived by the rules below from the spec and the step 1 tables. Every figure is read from the step 1 tables at\
V_DS = VDD/2, with a curve interpolated in the log between its 10 mV points.\n\n"
    append text "| device | W (um) | L (um) | rule |\n|---|---|---|---|\n"
    append text "| MN1 | [dict get $sizes mn1_w] | [dict get $sizes mn1_l] | switching point and current below |\n"
    append text "| MP1 | [dict get $sizes mp1_w] | [dict get $sizes mp1_l] | switching point and current below |\n"
    append text "| MN2 | [dict get $sizes mn2_w] | [dict get $sizes mn2_l] | as MN3 |\n"
    append text "| MN3 | [dict get $sizes mn3_w] | [dict get $sizes mn3_l] | least width, longest length of step 3 |\n"
    append text "| MP2 | [dict get $sizes mp2_w] | [dict get $sizes mp2_l] | least width, longest length of step 3 |\n"
    append text "| C_IN | [dict get $sizes cin_units] units of [dict get $sizes cap_w] um x [dict get $sizes cap_l] um | |\
[format %.2f [expr {[dict get $sizes cin_units] * $unit / 1000.0}]] pF |\n"
    append text "| C_F | [dict get $sizes cf_units] units | | [format %.3f [expr {[dict get $sizes cf_units] * $unit / 1000.0}]] pF |\n\n"

    append text "### Lengths\n\nWe take MN2, MN3 and MP2 at the least width and the longest length that step 3 tries, because\
those carry the least current at V_B = 0 and so leave step 3 the most room below the f_L ceiling, and a long\
MP2 works against cross-conduction. The inverter is $inverter_length um long, the length at which the inverter\
length study of pfga_spike (designs/pfga_spike/sizing.md) found that the inverter itself no longer set THD.\n\n"

    append text "### f_L ceiling\n\nA first-order high-pass loses $droop_db dB at the band's lower edge when f_L lies a factor\
1 / sqrt(10^($droop_db / 10) - 1) = [format %.2f [dict get $figures factor]] below it. For a lower edge of $low Hz\
the ceiling is therefore $low / [format %.2f [dict get $figures factor]] = [dict get $sizes fl_ceiling] Hz, rounded down\
to 0.1 Hz. Step 4 later replaces it with the ceiling that THD allows.\n\n"

    append text "### Capacitors\n\nWith A large, f_L is close to g_m / (2 pi C_F), where g_m is that of MN3 and MN2 at\
their shared current. C_F must hold f_L at the ceiling with MN3's gate at $vb_least V or more, because step 1 sees\
neither the junctions at node in nor MP2, and they add to the conductance that MN3 has at V_B = 0. At\
[dict get $caps corner], the worst hot corner, MN3 at [dict get $sizes mn3_w]/[dict get $sizes mn3_l] um and\
V_GS = $vb_least V has g_m = [format %.4g [dict get $caps gm]] S, so C_F must be at least [format %.4g [dict get $caps needed_ff]] fF. We try $cf_first units first, each of a side from $side_least um\
up to the MIM limit of $side_most um on a 0.5 um grid, and then the larger counts of step 4's scan. A unit is\
2 fF/um2 on the drawn size grown by 0.15 um. Here [dict get $sizes cf_units] units of [dict get $sizes cap_w] um\
give [format %.1f $unit] fF each and C_F = [format %.1f [expr {[dict get $sizes cf_units] * $unit}]] fF. C_IN takes\
$ratio times as many units, [dict get $sizes cin_units], for the ratio of $ratio ([format %.2f [expr {20 * log10($ratio)}]] dB\
before the inverter's finite gain and the gate capacitance at in take their share).\n\n"

    append text "### V_B\n\nV_B is the highest setting of step 3's grid at which MN3 alone holds f_L, g_m / (2 pi C_F), at\
the ceiling at every hot corner ([join $hot {, }]). That is [dict get $sizes vb] V, where f_L is\
[format %.1f [dict get $figures fl_vb]] Hz at [dict get $figures fl_corner].\n\n"

    append text "### Inverter\n\nMN2 has no body effect and carries MN3's current, so Vout - Vin is close to V_B, and the\
inverter holds Vin near its switching point V_M. For Vout at VDD/2 the switching point must lie at\
$supply / 2 - [dict get $sizes vb] = [format %.3f [dict get $figures vm]] V. At $typical MP1 must then carry MN1's current with\
V_SG = [format %.3f [expr {$supply - [dict get $figures vm]}]] V, which takes\
[format %.3f [dict get $inverter ratio_p]] times the width of MN1. Both devices are then scaled together, so that the\
worst corner draws [format %g $supply_share] of the supply row's [format %g [expr {1e6 * $::sizing::supply_limit}]] uA, or more where\
the hand f_H, g_m / (2 pi ratio C_L), falls short of [format %g $fh_margin] times the band's upper edge of $high Hz at the\
corner of least g_m. That needs g_m of [format %.3g [dict get $inverter gm_needed]] S at [dict get $inverter weakest], and the\
[expr {[dict get $inverter for_fh] ? "f_H rule" : "current rule"}] sets the scale. A spec whose upper edge needs more than\
[format %g $::sizing::supply_margin] of the supply row at the worst corner is refused. Step 2 later sets MN1's width\
for the bias, and the noise sweep sets MP1 and the length. The switching point at each corner:\n\n"
    append text "| corner | V_M (V) | I (uA) | g_m (uS) | hand f_H (kHz) |\n|---|---|---|---|---|\n"
    set load [spec::scaled [dict get $spec load]]
    dict for {corner point} [dict get $inverter points] {
        lassign $point vm current gm
        append text "| $corner | [format %.3f $vm] | [format %.3f [expr {1e6 * $current}]] | [format %.3f [expr {1e6 * $gm}]] |\
[format %.1f [expr {$gm / (2 * acos(-1) * $ratio * $load) / 1000.0}]] |\n"
    }

    append text "\n### Deep n-well\n\nThe deep n-well around MN2's p-well is tied to [dict get $sizes pw_tie], as the junction study\
of pfga_spike found, because the junction then sees only Vout - Vin in reverse. MN2's island follows from\
its size, as layout/core.tcl draws it, with an area of [format %.3f [dict get $island area]] um2 and an edge of\
[format %.3f [dict get $island perim]] um.\n"
    return $text
}
