package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach package {spec junction sizing step3 step4 cure sim pool mismatch benches vtc} {
    source [file join $root lib $package.tcl]
}

set gain_limits {16 20.5}
set fh_limit 7000
set label vdd_same_u1_g3

# Figures of one copy at one corner as a check run prints them, with overrides such as {fl 40}
proc copy_figures {label overrides} {
    set values [dict create vin 0.52 vout 0.9 i_mn3 2e-9 gm_mn3 5e-8 i_mn2 1e-12 i_mp2 1e-13 \
        j_mn3 1e-15 j_mn2 1e-15 j_mp2 1e-15 j_pw -2e-14 g_pw 1e-13 g_mn2 1e-12 g_mn3 1e-12 g_mp2 1e-13 \
        idd 5e-6 fl 20.0 fh 12000.0 peak 19.0]
    set figures [dict create]
    dict for {figure value} [dict merge $values $overrides] {
        dict set figures ${label}_0_$figure $value
    }
    return $figures
}

# A check run over corners, given as corner {overrides} pairs
proc check_run {label pairs} {
    set figures [dict create]
    foreach {corner overrides} $pairs {
        dict set figures check_$corner [copy_figures $label $overrides]
    }
    return $figures
}

# One row of cure_rows over the corners in the order given, as {value corner}
proc row_of {row pairs corners hot} {
    set rows [sizing::cure_rows [check_run $::label $pairs] $::label $corners $hot 1.8]
    lassign [dict get $rows $row] value corner
    return [list [format %.2f $value] $corner]
}

proc rows_of {bias fl fh low high} {
    return [dict create bias [list $bias tt_27] fl [list $fl sf_85] fh [list $fh ss_m20] \
        gain_low [list $low ss_m20] gain_high [list $high ff_85]]
}

# MARGIN
# By hand: bias 20/150, f_L 50/250, f_H 1400/7000, gain 2/4.5 and 1.5/4.5 of the window, THD 0.5/1
test cure-1.1 {the least margin is taken, here the bias at 20/150} -body {
    format %.6f [sizing::cure_margin [rows_of 130 200 8400 18 19] {0.5 "sf_85, nominal"} $gain_limits $fh_limit]
} -result 0.133333

test cure-1.6 {the gain's margin is a fraction of its window, here the upper limit at 0.9/4.5} -body {
    format %.6f [sizing::cure_margin [rows_of 75 125 10500 18 19.6] {0.5 "sf_85, nominal"} $gain_limits $fh_limit]
} -result 0.200000

test cure-1.2 {a row exactly at its limit gives zero margin} -body {
    format %.6f [sizing::cure_margin [rows_of 150 200 8400 18 19] {0.5 "sf_85, nominal"} $gain_limits $fh_limit]
} -result 0.000000

# Sign of the margin with one row set just past and then just inside its limit, from base rows
proc margin_signs {base cases} {
    global gain_limits fh_limit
    set result {}
    foreach {row past inside} $cases {
        lappend result $row
        foreach value [list $past $inside] {
            set rows $base
            set thd {0.5 "sf_85, nominal"}
            if {$row eq "thd"} {
                set thd [list $value "sf_85, nominal"]
            } else {
                dict set rows $row [list $value tt_27]
            }
            set margin [sizing::cure_margin $rows $thd $gain_limits $fh_limit]
            lappend result [expr {$margin < 0 ? "-" : $margin > 0 ? "+" : "0"}]
        }
    }
    return $result
}

test cure-1.3 {each row just past its limit gives a negative margin, just inside a positive one} -body {
    margin_signs [rows_of 75 125 10500 18 19] {bias 150.1 149.9 fl 250.1 249.9 fh 6999 7001 \
        gain_low 15.99 16.01 gain_high 20.51 20.49 thd 1.001 0.999}
} -result {bias - + fl - + fh - + gain_low - + gain_high - + thd - +}

# Rows as ngspice prints them are never whole numbers
test cure-1.4 {the hand value of cure-1.1 with the rows in ngspice's notation} -body {
    format %.6f [sizing::cure_margin [rows_of 1.3e+02 2.0e+02 8.4e+03 1.8e+01 1.9e+01] {5.0e-01 "sf_85, nominal"} \
        $gain_limits $fh_limit]
} -result 0.133333

test cure-1.5 {the signs of cure-1.3 with the rows in ngspice's notation} -body {
    margin_signs [rows_of 7.5e+01 1.25e+02 1.05e+04 1.8e+01 1.9e+01] {bias 1.501e+02 1.499e+02 fl 2.501e+02 2.499e+02 \
        fh 6.999e+03 7.001e+03 gain_low 1.599e+01 1.601e+01 gain_high 2.051e+01 2.049e+01 thd 1.001e+00 9.99e-01}
} -result {bias - + fl - + fh - + gain_low - + gain_high - + thd - +}

# ROWS OVER THE CORNERS
test cure-2.1 {the bias row takes the larger offset from VDD/2, in either order of the corners} -body {
    set pairs {tt_27 {vout 0.95} ff_85 {vout 0.82}}
    list [row_of bias $pairs {tt_27 ff_85} ff_85] [row_of bias $pairs {ff_85 tt_27} ff_85]
} -result {{80.00 ff_85} {80.00 ff_85}}

test cure-2.2 {an offset above VDD/2 is taken over a smaller one below it} -body {
    set pairs {tt_27 {vout 0.99} ff_85 {vout 0.82}}
    list [row_of bias $pairs {tt_27 ff_85} ff_85] [row_of bias $pairs {ff_85 tt_27} ff_85]
} -result {{90.00 tt_27} {90.00 tt_27}}

test cure-2.3 {the f_L row takes the higher of two hot corners, in either order} -body {
    set pairs {sf_85 {fl 30.0} ff_85 {fl 45.0}}
    list [row_of fl $pairs {sf_85 ff_85} {sf_85 ff_85}] [row_of fl $pairs {ff_85 sf_85} {ff_85 sf_85}]
} -result {{45.00 ff_85} {45.00 ff_85}}

test cure-2.4 {a cold corner's higher f_L is not taken} -body {
    set pairs {ss_m20 {fl 200.0} ff_85 {fl 40.0}}
    list [row_of fl $pairs {ss_m20 ff_85} ff_85] [row_of fl $pairs {ff_85 ss_m20} ff_85]
} -result {{40.00 ff_85} {40.00 ff_85}}

test cure-2.5 {the f_H row takes the least, in either order} -body {
    set pairs {ss_m20 {fh 8000.0} ff_85 {fh 15000.0}}
    list [row_of fh $pairs {ss_m20 ff_85} ff_85] [row_of fh $pairs {ff_85 ss_m20} ff_85]
} -result {{8000.00 ss_m20} {8000.00 ss_m20}}

test cure-2.6 {the gain rows take the least and greatest peak, in either order} -body {
    set pairs {ss_m20 {peak 18.2} tt_27 {peak 19.1} ff_85 {peak 19.6}}
    list [row_of gain_low $pairs {ss_m20 tt_27 ff_85} ff_85] [row_of gain_low $pairs {ff_85 tt_27 ss_m20} ff_85] \
        [row_of gain_high $pairs {ss_m20 tt_27 ff_85} ff_85] [row_of gain_high $pairs {ff_85 tt_27 ss_m20} ff_85]
} -result {{18.20 ss_m20} {18.20 ss_m20} {19.60 ff_85} {19.60 ff_85}}

test cure-2.7 {a figure missing from a corner's run fails} -body {
    set figures [check_run $label {tt_27 {} ff_85 {}}]
    dict unset figures check_ff_85 ${label}_0_fh
    sizing::cure_rows $figures $label {tt_27 ff_85} ff_85 1.8
} -returnCodes error -result {sizing: figure vdd_same_u1_g3_0_fh is missing from the step 3 run at ff_85}

# FIRST FAILURES OF THE SCAN
# Leakage scan in which f_L fails from 3, bias from 10, THD and the gain's lower limit from 30,
# and f_H never
proc scan_rows {} {
    return [dict create \
        1 [dict create rows [rows_of 60 100 9000 18 19] thd {0.4 "sf_85, nominal"}] \
        3 [dict create rows [rows_of 100 260 8800 17.5 19] thd {0.6 "sf_85, nominal"}] \
        10 [dict create rows [rows_of 160 300 8500 16.5 19] thd {0.9 "sf_85, nominal"}] \
        30 [dict create rows [rows_of 240 400 8000 15.5 19] thd {1.4 "sf_85, nominal"}]]
}

proc reversed {scan} {
    set result [dict create]
    foreach factor [lreverse [dict keys $scan]] {
        dict set result $factor [dict get $scan $factor]
    }
    return $result
}

test cure-3.1 {each row gives the first factor at which it fails, and f_H that never fails gives ""} -body {
    sizing::first_failures [scan_rows] $gain_limits $fh_limit
} -result {bias 10 thd 30 f_low 3 f_high {} gain 30}

test cure-3.2 {the scan from the highest leakage down gives the same factors} -body {
    sizing::first_failures [reversed [scan_rows]] $gain_limits $fh_limit
} -result {bias 10 thd 30 f_low 3 f_high {} gain 30}

test cure-3.3 {the gain row fails on its upper limit and f_H on its own, in either order} -body {
    set scan [dict create \
        1 [dict create rows [rows_of 60 100 9000 18 20.0] thd {0.4 "sf_85, nominal"}] \
        5 [dict create rows [rows_of 60 100 6500 18 20.7] thd {0.4 "sf_85, nominal"}]]
    list [sizing::first_failures $scan $gain_limits $fh_limit] \
        [sizing::first_failures [reversed $scan] $gain_limits $fh_limit]
} -result {{bias {} thd {} f_low {} f_high 5 gain 5} {bias {} thd {} f_low {} f_high 5 gain 5}}

test cure-3.4 {a scan that never fails gives "" for every row} -body {
    sizing::first_failures [dict create 1 [dict create rows [rows_of 60 100 9000 18 19] thd {0.4 x}]] \
        $gain_limits $fh_limit
} -result {bias {} thd {} f_low {} f_high {} gain {}}

# OPTION TAKEN
test cure-4.1 {the larger of two margins is taken, in either order of the options} -body {
    set rows [dict create vdd_same_u1_g3 {margin 0.10} out_same_u1_g3 {margin 0.30}]
    set swapped [dict create vdd_same_u1_g3 {margin 0.30} out_same_u1_g3 {margin 0.10}]
    list [sizing::cure_choose {vdd_same_u1 out_same_u1} $rows g3] [sizing::cure_choose {out_same_u1 vdd_same_u1} $rows g3] \
        [sizing::cure_choose {vdd_same_u1 out_same_u1} $swapped g3] [sizing::cure_choose {out_same_u1 vdd_same_u1} $swapped g3]
} -result {out_same_u1 out_same_u1 vdd_same_u1 vdd_same_u1}

test cure-4.2 {only the margin at the design card counts} -body {
    set rows [dict create vdd_same_u1_g1 {margin 0.90} vdd_same_u1_g3 {margin -0.05} out_same_u1_g3 {margin 0.02}]
    sizing::cure_choose {vdd_same_u1 out_same_u1} $rows g3
} -result out_same_u1

test cure-4.3 {an option without rows is skipped} -body {
    set rows [dict create vdd_same_u1_g3 {margin 0.10} out_l2p0_u1_g3 {margin 0.05}]
    list [sizing::cure_choose {out_same_u1 vdd_same_u1 out_l2p0_u1} $rows g3] \
        [sizing::cure_choose {out_l2p0_u1 vdd_same_u1 out_same_u1} $rows g3]
} -result {vdd_same_u1 vdd_same_u1}

test cure-4.4 {a margin of exactly zero meets every row} -body {
    sizing::cure_choose {vdd_same_u1 out_same_u1} [dict create vdd_same_u1_g3 {margin -0.01} out_same_u1_g3 {margin 0.0}] g3
} -result out_same_u1

test cure-4.5 {every margin negative takes no option} -body {
    sizing::cure_choose {vdd_same_u1 out_same_u1} [dict create vdd_same_u1_g3 {margin -0.01} out_same_u1_g3 {margin -0.2}] g3
} -result {}

# THE TIE OF A COPY
set tie_sizes {mn1_w 6.0 mn1_l 8.0 mp1_w 16.8 mp1_l 8.0 mn2_w 0.42 mn2_l 8.0 mp2_w 0.42 mp2_l 20.0 mn3_w 0.42 mn3_l 8.0 pw_tie out}

test cure-5.1 {a copy's junction takes its tie from the copy's pw_tie, out or vdd} -body {
    set changes [sizing::device_sizes $tie_sizes]
    list [sizing::junction_element a $changes xa.in out_a vdd] \
        [sizing::junction_element b [dict replace $changes pw_tie vdd] xb.in out_b vdd]
} -result {{xpw_a xa.in out_a pw2dn area=33.496 perim=27.860 leak=3
} {xpw_b xb.in vdd pw2dn area=33.496 perim=27.860 leak=3
}}

test cure-5.2 {the options of the junction study carry their own tie in their sizes} -body {
    set spec [spec::read [file join $root specs spike.tcl]]
    set sizes [sizing::read [file join $root designs pfga_spike sizing.tcl]]
    set ties {}
    set same {}
    dict for {label option} [sizing::cure_options $spec $sizes] {
        lappend ties [dict get $option changes pw_tie]
        lappend same [expr {[dict get $option changes pw_tie] eq [dict get $option tie]}]
    }
    list [llength $ties] [lsort -unique $ties] [lsort -unique $same]
} -result {8 {out vdd} 1}

test cure-5.3 {a copy without a tie, or with a tie on another net, fails} -body {
    set changes [sizing::device_sizes $tie_sizes]
    list [catch {sizing::junction_element a [dict remove $changes pw_tie] xa.in out_a vdd} message] $message \
        [catch {sizing::junction_element a [dict replace $changes pw_tie vss] xa.in out_a vdd} message] $message
} -result {1 {sizing: copy a has no tie of the deep n-well} 1 {sizing: copy a ties the deep n-well to 'vss', not to vdd or out}}

test cure-5.4 {the run's junction settings hold no tie} -body {
    dict exists $sizing::junction tie
} -result 0

# REPORT
# One option at two cards and a scan of two factors, with f_H of 12345 Hz in the option's table and
# 23456 and 8765 Hz in the scan, which the report gives in kHz as 12.3, 23.5 and 8.8
proc study_rows {fh} {
    return [dict create bias {40.0 fs_m20} fl {120.0 sf_85} fh [list $fh ss_m20] \
        gain_low {18.9 ss_m20} gain_high {19.4 ff_85}]
}

proc report_study {} {
    set option [dict create units {20 2} tie out changes [dict create mn2 {0.42 2.0} pw_tie out]]
    set rows [dict create]
    foreach card [dict keys [sizing::cure_cards]] {
        dict set rows vdd_same_u1_$card [dict create rows [study_rows 12345.0] thd {0.5 sf_85} \
            margin 0.2 j_pw 1e-13 i_mn3 1e-12]
    }
    set scan [dict create 1 [dict create rows [study_rows 23456.0] thd {0.5 sf_85}] \
        3 [dict create rows [study_rows 8765.0] thd {0.6 sf_85}]]
    return [dict create options [dict create vdd_same_u1 $option] \
        found [dict create vdd_same_u1 [dict create vb 0.050 floor 10.0]] cards [sizing::cure_cards] \
        rows $rows taken vdd_same_u1 scan $scan]
}

# The cells of the table row that starts with head
proc report_cells {text head} {
    set line [lsearch -inline -glob [split $text \n] "$head*"]
    return [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
}

test cure-6.1 {the report gives f_H in kHz, in the options' table and in the leakage scan} -body {
    set spec [spec::read [file join $root specs spike.tcl]]
    set sizes [dict create cap_w 25.0 cap_l 25.0 fl_ceiling 48.2]
    set text [sizing::cure_report $spec $sizes [report_study]]
    list [lindex [report_cells $text "| vdd_same_u1 | out |"] 10] \
        [lindex [report_cells $text "| 1 |"] 4] [lindex [report_cells $text "| 3 |"] 4] \
        [string match {*| f_H (kHz) |*} $text]
} -result {12.3 23.5 8.8 1}

cleanupTests
