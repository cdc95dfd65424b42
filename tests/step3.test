package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach package {spec sizing step3 sim pool vtc gmid startup ac mismatch} {
    source [file join $root lib $package.tcl]
}

proc within {value expected fraction} {
    return [expr {abs($value - $expected) <= $fraction * abs($expected)}]
}

# NETLISTS OF A CANDIDATE
set core {.subckt pfga_core in out vb vdd vss
XMN1 out in vss vss sky130_fd_pr__nfet_01v8_lvt L=1.0 W=3.0 nf=1
XMN2 vdd out in in sky130_fd_pr__nfet_01v8_lvt L=0.5 W=0.42 nf=1
XMP2 vss out in vdd sky130_fd_pr__pfet_01v8_lvt L=2.0 W=0.42 nf=1
XMN3 in vb vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=0.42 nf=1
.ends
}
set top {* top
.subckt pfga_spike inp out vb vdd vss
XCORE in out vb vdd vss pfga_core
XCF1 in out sky130_fd_pr__cap_mim_m3_1 W=10.0 L=10.0 MF=1 m=1
.ends

.subckt pfga_core in out vb vdd vss
XMN1 out in vss vss sky130_fd_pr__nfet_01v8_lvt L=1.0 W=3.0 nf=1
.ends
}

test step3-1.1 {only the devices named change size, under the core's new name} -body {
    set text [sizing::core_with $core core_a {mn2 {0.42 8.0} mn3 {0.42 8.0} mp2 {0.42 20.0}}]
    list [regexp {\.subckt core_a in} $text] [regexp {XMN1 [^\n]* L=1.0 W=3.0 } $text] \
        [regexp {XMN2 [^\n]* L=8.0 W=0.42 } $text] [regexp {XMN3 [^\n]* L=8.0 W=0.42 } $text] \
        [regexp {XMP2 [^\n]* L=20.0 W=0.42 } $text]
} -result {1 1 1 1 1}

test step3-1.2 {a device the core lacks is an error} -body {
    sizing::core_with $core core_a {mp1 {0.42 2.0}}
} -returnCodes error -result "sizing: the pfga_core netlist has no XMP1 with L= and W="

test step3-1.3 {the top cell alone is taken, renamed and put over the new core} -body {
    set text [sizing::top_with $top top_a core_a]
    list [regexp -all {\.subckt} $text] [regexp {^\.subckt top_a inp} $text] [regexp {XCORE in out vb vdd vss core_a\n} $text]
} -result {1 1 1}

test step3-1.4 {a top cell without a core, or no cell at all, is an error} -body {
    list [catch {sizing::top_with [string map {XCORE XOTHER} $top] top_a core_a} message] $message \
        [catch {sizing::top_with "* nothing" top_a core_a} message] $message
} -result {1 {sizing: the top cell pfga_spike has no XCORE of pfga_core} 1 {sizing: the top netlist holds no subcircuit}}

# MN2 APART FROM MN3
# MN2 is sized apart where its width or its length differs from MN3's, and only then keeps its own
# length over the candidates' buffer lengths
proc apart {mn2 mn3} {
    lassign $mn2 mn2_w mn2_l
    lassign $mn3 mn3_w mn3_l
    return [sizing::mn2_apart [dict create mn2_w $mn2_w mn2_l $mn2_l mn3_w $mn3_w mn3_l $mn3_l]]
}

test step3-1.5 {MN2 at MN3's width and another length is apart, as is MN2 at its length and another width} -body {
    list [apart {0.42 0.5} {0.42 8.0}] [apart {0.42 8.0} {0.42 0.5}] [apart {1.0 8.0} {0.42 8.0}] \
        [apart {0.42 8.0} {1.0 8.0}] [apart {0.42 8.0} {0.42 8.0}]
} -result {1 1 1 1 0}

test step3-1.6 {MN2 at MN3's width and 0.5 um keeps its length in every candidate, and at MN3's size it follows the buffer} -body {
    set sizes [dict create mn2_w 0.42 mn2_l 0.5 mn3_w 0.42 mn3_l 8.0 mp2_w 0.42 pw_tie out]
    set kept [lsort -unique [lmap candidate [sizing::candidates $sizes] {lindex [dict get [lindex $candidate 1] mn2] 1}]]
    dict set sizes mn2_l 8.0
    set followed [lsort -unique -real [lmap candidate [sizing::candidates $sizes] {lindex [dict get [lindex $candidate 1] mn2] 1}]]
    list $kept $followed
} -result {0.5 {0.5 1.0 2.0 4.0 8.0}}

# HOT CORNERS
test step3-2.1 {the hot corners are those at the highest temperature} -body {
    sizing::hot_corners {tt_27 ff_85 ss_m20 sf_85 fs_27}
} -result {ff_85 sf_85}

test step3-2.2 {a garbled corner is an error} -body {
    sizing::hot_corners {tt_27 hot}
} -returnCodes error -result "sim: 'hot' is not a corner of the form <process>_<temperature>"

# HIGHEST V_B
# The grid is cut to 0, 10 and 20 mV here. search holds f_L by corner and V_B.
proc search {values} {
    set search [dict create]
    foreach {corner vb fl} $values {
        dict set search $corner $vb fl $fl
    }
    return $search
}
set sizing::vb_top 0.02

test step3-3.1 {the highest V_B whose worst hot f_L meets the ceiling is taken, worst in either order} -body {
    list [sizing::highest_vb [search {a 0.000 20 a 0.010 40 a 0.020 80 b 0.000 30 b 0.010 61 b 0.020 90}] {a b} 60] \
        [sizing::highest_vb [search {a 0.000 30 a 0.010 61 a 0.020 90 b 0.000 20 b 0.010 40 b 0.020 80}] {a b} 60]
} -result {0.000 0.000}

test step3-3.2 {f_L at the ceiling meets it and just past it does not} -body {
    list [sizing::highest_vb [search {a 0.000 20 a 0.010 60.0 a 0.020 60.01}] {a} 60] \
        [sizing::highest_vb [search {a 0.000 60.01 a 0.010 70 a 0.020 80}] {a} 60]
} -result {0.010 {}}

test step3-3.3 {a run without a lower -3 dB point is an error} -body {
    sizing::highest_vb [search {a 0.000 20 a 0.010 -1 a 0.020 80}] {a} 60
} -returnCodes error -match glob -result "sizing: the .ac at a with V_B = 0.010 V has no lower -3 dB point*"
set sizing::vb_top 0.3

# CHECKS
# The p-well junction counts by its size, whichever way its current flows
test step3-4.1 {the three shares of one run} -body {
    lmap value [sizing::ratios {i_mn3 1e-12 gm_mn3 2.5e-11 i_mp2 2e-13 j_mn3 1e-13 j_mn2 3e-14 j_mp2 2e-14 j_pw 5e-14} 20.0] {
        format %.3f $value
    }
} -result {1.250 0.200 0.200}

test step3-4.3 {a p-well current out of node in counts as much as one into it} -body {
    lmap value [sizing::ratios {i_mn3 1e-12 gm_mn3 2.5e-11 i_mp2 2e-13 j_mn3 1e-13 j_mn2 3e-14 j_mp2 2e-14 j_pw -5e-14} 20.0] {
        format %.3f $value
    }
} -result {1.250 0.200 0.200}

test step3-4.4 {a run without the p-well junction's current fails} -body {
    sizing::ratios {i_mn3 1e-12 gm_mn3 2.5e-11 i_mp2 2e-13 j_mn3 1e-13 j_mn2 3e-14 j_mp2 2e-14} 20.0
} -returnCodes error -result {key "j_pw" not known in dictionary}

test step3-4.2 {an MN3 that carries nothing fails every check} -body {
    sizing::ratios {i_mn3 0 gm_mn3 0 i_mp2 2e-13 j_mn3 1e-13 j_mn2 3e-14 j_mp2 2e-14 j_pw 5e-14} 20.0
} -result {0.0 Inf Inf}

test step3-4.5 {a missing figure of a run is an error} -body {
    sizing::candidate_figures {b1_0_vin 0.5} b1 0 tt_27
} -returnCodes error -result "sizing: figure b1_0_vout is missing from the step 3 run at tt_27"

# CHOICE
proc candidate {buffer mp2 vb passes {mp2_share 0.05}} {
    return [dict create buffer $buffer mp2 $mp2 vb $vb passes $passes worst [dict create mp2 [list $mp2_share x]]]
}

test step3-5.1 {of two passing buffers the higher V_B is taken, in either order} -body {
    list [sizing::choose_candidate [dict create a [candidate 4.0 20.0 0.010 {1 1 0}] b [candidate 8.0 20.0 0.030 {1 1 0}]]] \
        [sizing::choose_candidate [dict create b [candidate 8.0 20.0 0.030 {1 1 0}] a [candidate 4.0 20.0 0.010 {1 1 0}]]]
} -result {b b}

test step3-5.2 {for one buffer the shortest passing MP2 is kept though a longer one allows a higher V_B} -body {
    sizing::choose_candidate [dict create long [candidate 8.0 20.0 0.040 {1 1 0}] short [candidate 8.0 8.0 0.030 {1 1 0}] \
        failing [candidate 8.0 4.0 0.050 {1 0 0}]]
} -result short

test step3-5.3 {at equal V_B the shorter buffer is taken} -body {
    sizing::choose_candidate [dict create a [candidate 8.0 20.0 0.030 {1 1 1}] b [candidate 4.0 20.0 0.030 {1 1 1}]]
} -result b

test step3-5.4 {with no MP2 passing, the highest V_B in weak inversion is taken, and a candidate without V_B is skipped} -body {
    sizing::choose_candidate [dict create a [candidate 4.0 20.0 0.000 {1 0 0} 1.8] b [candidate 8.0 20.0 0.030 {1 0 0} 0.96] \
        c [candidate 8.0 8.0 0.040 {0 1 1}] d [candidate 0.5 2.0 "" {0 0 0}]]
} -result b

test step3-5.5 {no candidate in weak inversion is an error} -body {
    sizing::choose_candidate [dict create c [candidate 8.0 8.0 0.040 {0 1 1}]]
} -returnCodes error -result "sizing: step 3 finds no candidate that keeps MN3 in weak inversion at every corner"

# SECOND MEASUREMENT OF THE BAND
# The step 3 deck finds f_L and f_H inside ngspice at 10 points a decade; the ac testbench's own
# code finds them in Tcl at 40 points a decade. Both run on the committed schematic at tt_27.
set spec [spec::read [file join $root specs spike.tcl]]
set sizes [sizing::read [file join $root designs pfga_spike sizing.tcl]]
proc contents {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

test step3-6.1 {the step 3 band agrees with the ac testbench's within 2 %} -body {
    set folder [file join $root build test step3]
    set core_text [contents [file join $root designs pfga_spike pfga_core.spice]]
    set top_text [contents [file join $root designs pfga_spike pfga_spike.spice]]
    set deck [sizing::candidates_deck tt_27 $core_text $top_text [list now [sizing::device_sizes $sizes]] \
        [list [list now [dict get $sizes vb]]] 1.2 1p [dict create now [sizing::units_of $sizes]]]
    set figures [sim::run [file join $folder deck] $deck 1 {now_0_fl now_0_fh now_0_peak}]
    set header [file join $folder header.spice]
    sizing::write_header $header tt_27
    sizing::write_schematic [file join $folder pfga_spike.spice] $top_text $core_text {} [sizing::units_of $sizes]
    file mkdir [file join $folder bench]
    set env(FESGATE_PW2DN) [file join $folder pw2dn.spice]
    sizing::write_junction $env(FESGATE_PW2DN) $sizes
    set bench [ac::run $spec $sizes [file join $folder bench] $header [file join $folder pfga_spike.spice] 1 tt_27 1.2]
    puts "step3: f_L [dict get $figures now_0_fl] Hz against [dict get $bench fl_hz] Hz,\
        f_H [dict get $figures now_0_fh] Hz against [dict get $bench fh_hz] Hz,\
        peak [dict get $figures now_0_peak] dB against [dict get $bench gain_ac_db] dB"
    list [within [dict get $figures now_0_fl] [dict get $bench fl_hz] 0.02] \
        [within [dict get $figures now_0_fh] [dict get $bench fh_hz] 0.02] \
        [expr {abs([dict get $figures now_0_peak] - [dict get $bench gain_ac_db]) < 0.05}]
} -result {1 1 1}

# CHECKS OVER THE CORNERS
# pool::run is swapped for one that answers every figure a check deck echoes from the table
# below, so that corner_checks is judged without ngspice. Step 1 gives gm/ID = 25 1/V at
# V_GS - V_th = -0.1 V at every corner, so MN3's gm/ID share is gm_mn3 / (25 i_mn3).
proc weak_rows {corners} {
    set rows {}
    foreach corner $corners {
        foreach vgs {0.3 0.4 0.5} {
            lappend rows [list $corner nfet 8.0 $vgs 1e-9 2.5e-8 1e-10 25.0 1e-9 0.5]
        }
    }
    return $rows
}

# figures maps a candidate label to the figures at each corner that differ from the fixed ones
proc check_run {figures jobs {count ""}} {
    set fixed {vin 0.55 vout 0.6 i_mn3 1e-9 gm_mn3 2.5e-8 i_mn2 1e-9 i_mp2 2e-11 j_mn3 1e-13 j_mn2 1e-13
        j_mp2 1e-13 j_pw 1e-13 g_pw 1e-12 g_mn2 2e-8 g_mn3 1e-10 g_mp2 1e-12 idd 2e-6 fl 40.0 fh 1e5 peak 19.0}
    set answers [dict create]
    foreach job $jobs {
        lassign $job key - deck
        set corner [string range $key [string length check_] end]
        set echoed [dict create]
        foreach {- label figure} [regexp -all -inline {echo "(\S+)_0_(\w+) = } $deck] {
            set values [dict merge $fixed [dict get $figures $label $corner]]
            dict set echoed ${label}_0_$figure [dict get $values $figure]
        }
        dict set answers $key $echoed
    }
    return $answers
}

# shares maps a candidate label to its gm/ID share at each corner
proc canned_checks {shares} {
    set figures [dict create]
    dict for {label corners} $shares {
        dict for {corner share} $corners {
            dict set figures $label $corner gm_mn3 [expr {25.0 * 1e-9 * $share}]
        }
    }
    return [canned_figures $figures]
}

# figures maps a candidate label to its figures at each corner, as check_run takes them
proc canned_figures {figures} {
    global root
    set corners {tt_27 ff_85}
    set spec [dict replace [spec::read [file join $root specs spike.tcl]] corners $corners]
    set design [sizing::read [file join $root designs pfga_spike sizing.tcl]]
    set core [contents [file join $root designs pfga_spike pfga_core.spice]]
    set top [contents [file join $root designs pfga_spike pfga_spike.spice]]
    set changes {}
    set found [dict create]
    set lengths [dict create]
    set tops [dict create]
    foreach label [dict keys $figures] {
        lappend changes $label [sizing::device_sizes $design]
        dict set found $label [dict create vb 0.050 floor 10.0]
        dict set lengths $label 8.0
        dict set tops $label [sizing::units_of $design]
    }
    rename ::pool::run ::pool::ngspice_run
    proc ::pool::run {jobs {count ""}} "check_run [list $figures] \$jobs"
    try {
        return [sizing::corner_checks $spec $core $top $changes $tops $found $lengths [weak_rows $corners] \
            [file join $root build test step3 canned]]
    } finally {
        rename ::pool::run ""
        rename ::pool::ngspice_run ::pool::run
    }
}

test step3-7.1 {MN3 passes as weak only where its least gm/ID share over the corners is at least 0.8, least in either order} -body {
    set checks [canned_checks {low_cold {tt_27 0.7 ff_85 0.9} low_hot {tt_27 0.9 ff_85 0.7}
        high_cold {tt_27 0.85 ff_85 0.95} high_hot {tt_27 0.95 ff_85 0.85}}]
    lmap label {low_cold low_hot high_cold high_hot} {
        lassign [dict get $checks $label worst weak] share corner
        list [lindex [dict get $checks $label passes] 0] [format %.3f $share] $corner
    }
} -result {{0 0.700 tt_27} {0 0.700 ff_85} {1 0.850 tt_27} {1 0.850 ff_85}}

# MN3 carries 1 nA at both corners, so a share is a current over 1 nA. The leakage share adds 0.3 pA
# of source and drain junctions to the p-well's current. A share of 0.11 is past the limit of 0.1 and
# one of 0.09 within it.
test step3-7.2 {the worst MP2 and leakage shares are the greatest over the corners, greatest in either order} -body {
    set checks [canned_figures {
        mp2_cold {tt_27 {i_mp2 1.1e-10} ff_85 {i_mp2 2e-11}}
        mp2_hot {tt_27 {i_mp2 2e-11} ff_85 {i_mp2 1.1e-10}}
        mp2_within {tt_27 {i_mp2 9e-11} ff_85 {i_mp2 2e-11}}
        pw_cold {tt_27 {j_pw 1.097e-10} ff_85 {j_pw 1e-13}}
        pw_hot {tt_27 {j_pw 1e-13} ff_85 {j_pw 1.097e-10}}
        pw_within {tt_27 {j_pw 1e-13} ff_85 {j_pw 8.97e-11}}}]
    lmap label {mp2_cold mp2_hot mp2_within pw_cold pw_hot pw_within} {
        lassign [dict get $checks $label worst mp2] mp2 mp2_corner
        lassign [dict get $checks $label worst leakage] leakage leakage_corner
        list [format %.4f $mp2] $mp2_corner [format %.4f $leakage] $leakage_corner \
            {*}[lrange [dict get $checks $label passes] 1 2]
    }
} -result {{0.1100 tt_27 0.0004 tt_27 0 1} {0.1100 ff_85 0.0004 tt_27 0 1} {0.0900 tt_27 0.0004 tt_27 1 1}\
    {0.0200 tt_27 0.1100 tt_27 1 0} {0.0200 tt_27 0.1100 ff_85 1 0} {0.0200 tt_27 0.0900 ff_85 1 1}}

# REPORT
# Two corners of a final run, with Vout 612 mV at tt_27 and 705 mV at ff_85
proc final_figures {vout} {
    return [dict create vin [expr {$vout - 0.05}] vout $vout i_mn3 1e-9 gm_mn3 2.2e-8 weak_gm_id 25.0 \
        mp2_share 0.02 leakage_share 0.01 fl_hz 40.0 fl_pred_hz 42.0 fl_pred_ratio 1.05 fh_hz 1.3e5 \
        gain_ac_db 19.0 i_mn2 1e-9 i_mp2 2e-11 j_mn3 1e-13 j_mn2 1e-13 j_mp2 1e-13 j_pw 1e-13 \
        g_mn2 2e-8 g_mn3 1e-10 g_mp2 1e-12 g_pw 1e-12]
}

# The cells of one column of the markdown table under the header that starts with header
proc table_column {text header column} {
    set lines [split $text \n]
    set start [lsearch -glob $lines "$header*"]
    set cells {}
    foreach line [lrange $lines [expr {$start + 2}] end] {
        if {![string match |* $line]} break
        lappend cells [string trim [lindex [split $line |] $column]]
    }
    return $cells
}

test step3-8.1 {the final table gives Vout in mV at each corner} -body {
    set candidate [dict create buffer 8.0 mp2 20.0 vb 0.050 floor 10.0 passes {1 1 1} \
        worst {weak {0.9 tt_27} mp2 {0.02 ff_85} leakage {0.01 ff_85} fl {40.0 ff_85}}]
    set result [dict create ceiling 48.2 taken b8p0_p20p0 hot ff_85 candidates [dict create b8p0_p20p0 $candidate]]
    set final [dict create tt_27 [final_figures 0.612] ff_85 [final_figures 0.705]]
    set text [sizing::step3_report $result $final $sizes]
    list [table_column $text "| corner | Vout (mV) |" 1] [table_column $text "| corner | Vout (mV) |" 2]
} -result {{tt_27 ff_85} {612.0 705.0}}

cleanupTests
