package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach package {spec junction sizing step2 step3 step4 noise sim pool gmid schematic start} {
    source [file join $root lib $package.tcl]
}
set cases [file join $root tests cases start]

# STEP 1 TABLES
# gmid.csv holds step 1 at tt_27, ff_85 and ss_m20 for the nfet and pfet at 8 um
proc table_rows {path} {
    set channel [open $path r]
    gets $channel
    set rows {}
    while {[gets $channel line] >= 0} {
        if {$line eq ""} continue
        lappend rows [split $line ,]
    }
    close $channel
    return $rows
}
set rows [table_rows [file join $cases gmid.csv]]
set trial [spec::read [file join $cases trial.tcl]]

proc with {spec args} {
    foreach {key value} $args {dict set spec $key $value}
    return $spec
}

# F_L CEILING
# 1 / sqrt(10^0.01 - 1) = 6.552, so 300 Hz gives 45.79 Hz and 20 Hz gives 3.05 Hz
test start-1.1 {the ceiling lies 6.552 below the band's lower edge, rounded down to 0.1 Hz} -body {
    list [format %.3f [lindex [start::ceiling $trial] 1]] [lindex [start::ceiling $trial] 0] \
        [lindex [start::ceiling [with $trial band {20 300}]] 0]
} -result {6.552 45.7 3.0}

# CAPACITORS
# MN3 at 0.42/8 um and 0.04 V at ff_85: g_m = 0.42 * 2.74095e-10 = 1.1512e-10 S. At 45.7 Hz C_F must
# be 1.1512e-10 / (2 pi 45.7) = 400.9 fF, so two units of sqrt(400.9 / 4) - 0.15 = 9.86 um, taken
# at the least side of 10 um. At 3.0 Hz it is 6107 fF: two units would need 38.9 um and three
# 31.8 um, and four take sqrt(6107 / 8) - 0.15 = 27.48 um, or 27.5 um on the grid.
test start-2.1 {C_F at the spike band is two units of 10 um} -body {
    set caps [start::capacitors $trial $rows [start::lengths] 45.7]
    list [format %.1f [dict get $caps needed_ff]] [dict get $caps cf_units] [dict get $caps cin_units] \
        [dict get $caps cap_w] [dict get $caps cap_l] [dict get $caps corner]
} -result {400.9 2 20 10.0 10.0 ff_85}

test start-2.2 {a ceiling of 3 Hz grows the unit to 27.5 um and takes four units} -body {
    set caps [start::capacitors [with $trial band {20 300}] $rows [start::lengths] 3.0]
    list [format %.0f [dict get $caps needed_ff]] [dict get $caps cf_units] [dict get $caps cin_units] [dict get $caps cap_w]
} -result {6107 4 40 27.5}

# 16 units of 30 um give 16 * 2 * 30.15^2 = 29.09 pF, which holds f_L at 0.630 Hz. A lower edge of
# 4.6 Hz gives a ceiling of 0.7 Hz and 4.5 Hz one of 0.6 Hz.
test start-2.3 {a lower edge just above the largest C_F is taken, at sixteen units} -body {
    set spec [with $trial band {4.6 300}]
    set caps [start::capacitors $spec $rows [start::lengths] [lindex [start::ceiling $spec] 0]]
    list [dict get $caps cf_units] [dict get $caps cap_w]
} -result {16 28.5}

test start-2.4 {a lower edge just below it is refused on the band} -body {
    set spec [with $trial band {4.5 300}]
    start::capacitors $spec $rows [start::lengths] [lindex [start::ceiling $spec] 0]
} -returnCodes error -match glob -result {band: a lower edge of 4.5 Hz puts f_L at 0.6 Hz, which needs C_F of 30.5 pF, more than the 29.1 pF *}

# V_B
# With 412.1 fF, f_L at ff_85 is 0.42 * 2.74095e-10 / (2 pi 412.1 fF) = 44.5 Hz at 0.04 V and
# 0.42 * 3.52597e-10 / (2 pi 412.1 fF) = 57.2 Hz at 0.05 V, so 0.04 V is the highest under 45.7 Hz.
test start-3.1 {V_B is the highest grid setting that holds f_L at the ceiling} -body {
    lassign [start::bias $trial $rows [start::lengths] 45.7 412.09e-15] vb fl corner
    list $vb [format %.1f $fl] $corner
} -result {0.040 44.5 ff_85}

# At V_B = 0 f_L is 0.42 * 9.96234e-11 / (2 pi 412.1 fF) = 16.2 Hz at ff_85
test start-3.2 {a ceiling just under MN3's f_L at V_B = 0 is refused on the band} -body {
    list [lindex [start::bias $trial $rows [start::lengths] 16.3 412.09e-15] 0] \
        [catch {start::bias $trial $rows [start::lengths] 16.1 412.09e-15} message] $message
} -result {0.000 1 {band: MN3 alone puts f_L above the ceiling of 16.1 Hz even at V_B = 0}}

# INVERTER
# V_M = 0.6 - 0.04 = 0.56 V. At tt_27 the nfet carries 2.42538e-7 A/um at V_GS = 0.56 V and the pfet
# 1.13549e-7 A/um at V_SG = 0.64 V, so MP1 takes 2.136 times MN1's width.
test start-4.1 {MP1 against MN1 carries equal current at the switching point} -body {
    format %.3f [dict get [start::inverter $trial $rows 0.56] ratio_p]
} -result 2.136

# The worst corner, ff_85, is scaled to 0.4 * 5 uA = 2 uA. At tt_27 MN1 then carries
# 3.44 um * 2.42538e-7 A/um = 0.834 uA at 0.560 V.
test start-4.2 {the worst corner draws 0.4 of the supply row and tt_27 sits at V_M} -body {
    set inverter [start::inverter $trial $rows 0.56]
    lassign [dict get $inverter points tt_27] vm current
    lassign [dict get $inverter points ff_85] - worst
    list [dict get $inverter mn1_w] [dict get $inverter mp1_w] [format %.3f $vm] \
        [format %.3f [expr {1e6 * $current}]] [format %.2f [expr {1e6 * $worst}]]
} -result {3.44 7.35 0.560 0.834 2.00}

# At 2.00 uA ss_m20 has g_m = 6.956 uS, so at the 4 uA of 0.8 of the supply row it has
# 6.956 * 4 / 2.001 = 13.90 uS, and the hand f_H of 2 * 2 pi * 10 * 1 pF * f_H reaches 110.6 kHz.
test start-4.3 {an upper edge just under the reach of the supply row is taken} -body {
    set inverter [start::inverter [with $trial band {300 110000}] $rows 0.56]
    list [dict get $inverter weakest] [dict get $inverter for_fh] \
        [format %.2f [expr {1e6 * [lindex [dict get $inverter points ff_85] 1]}]]
} -result {ss_m20 1 3.98}

test start-4.4 {an upper edge just past it is refused on the band} -body {
    start::inverter [with $trial band {300 111500}] $rows 0.56
} -returnCodes error -match glob -result {band: an upper edge of 111500 Hz needs g_m of 1.4e-05 S at ss_m20, and with the inverter at 4 uA of the supply row at its worst corner it reaches 1.106e+05 Hz}

# SPEC LIMITS
test start-5.1 {a whole ratio is taken and a ratio of 10.5 is refused} -body {
    list [start::check_spec $trial] [catch {start::check_spec [with $trial ratio 10.5]} message] $message
} -result {{} 1 {ratio: '10.5' is not a whole number, so C_IN at that ratio to the units of C_F that step 4 scans from 1 up is no whole count of units}}

test start-5.2 {20 dB is taken under 20.5 dB and refused under 19.9 dB} -body {
    list [start::check_spec [with $trial gain {16 20.0}]] \
        [catch {start::check_spec [with $trial gain {16 19.9}]} message] $message
} -result {{} 1 {gain: a ratio of 10 gives 20.00 dB, outside the window of 16 to 19.9 dB}}

test start-5.3 {corners without tt_27, or all at one temperature, are refused} -body {
    list [catch {start::check_spec [with $trial corners {tt_85 ss_m20}]} message] $message \
        [catch {start::check_spec [with $trial corners {tt_27 ss_27}]} message] $message \
        [start::check_spec [with $trial corners {tt_27 ss_85}]]
} -result {1 {corners: there is no tt_27, at which the inverter's switching point is set} 1 {corners: every corner is at 27 C, so step 4 has no corner below the hot ones} {}}

# EVERY KEY
test start-6.1 {every key of sizing.tcl is set and passes its check} -body {
    set sizes [dict get [start::derive $trial $rows] sizes]
    list [lsort [dict keys $sizes]] [lmap key [sizing::keys] {sizing::check_value $key [dict get $sizes $key]}]
} -result [list [lsort [sizing::keys]] [lrepeat 17 {}]]

# MN2 at 0.42/8.0 um: (8.0 + 1.6 + 2 * 0.62) by (0.42 + 1.43 + 2 * 0.62) um, 10.84 by 3.09 um
test start-6.2 {the buffer, the tie and MN2's island} -body {
    set start [start::derive $trial $rows]
    set sizes [dict get $start sizes]
    set island [dict get $start figures island]
    list [dict filter $sizes key mn2_* mn3_* mp2_* pw_tie mn1_l mp1_l] \
        [format %.3f [dict get $island area]] [format %.3f [dict get $island perim]]
} -result {{mn1_l 8.0 mp1_l 8.0 mn2_w 0.42 mn2_l 8.0 mn3_w 0.42 mn3_l 8.0 mp2_w 0.42 mp2_l 20.0 pw_tie out} 33.496 27.860}

test start-6.3 {the report gives the figures the rules used} -body {
    set start [start::derive $trial $rows]
    set text [start::report $trial [dict get $start sizes] [dict get $start figures]]
    lmap phrase {"= 45.7 Hz" "at least 400.9 fF" "That is 0.040 V, where f_L is 44.5 Hz at ff_85"
            "2.136 times the width of MN1" "area of 33.496 um2"} {
        expr {[string first $phrase $text] >= 0}
    }
} -result {1 1 1 1 1}

# REFUSALS BY FESGATE SIZE
# One line naming the spec and the key, and nothing under build/NAME
foreach {case key} {ratio_half ratio gain_ratio gain corners_no_typical corners
        corners_one_temperature corners band_high band band_low band} {
    test start-7.[incr index] "fesgate size refuses $case on $key with one line" -body {
        set name pfga_$case
        set code [catch {exec [info nameofexecutable] [file join $root bin fesgate] size \
            [file join tests cases start $case.tcl]} output options]
        list $code [lindex [dict get $options -errorcode] end] [llength [split $output \n]] \
            [string match "fesgate: tests/cases/start/$case.tcl: $key: *" $output] \
            [file exists [file join $root build $name]] [file exists [file join $root designs $name]]
    } -setup {
        set here [pwd]
        cd $root
    } -cleanup {
        cd $here
    } -result {1 1 1 1 0 0}
}

# FROM THE SPEC ALONE
# A copy of the project sized for pfga_trial, which has no designs folder. The sizing took 2 min 48 s
# on four cores, 4 min 47 s of CPU.
test start-8.1 {a spec alone is sized through all four steps} -body {
    set folder [file join $root build test start]
    file delete -force $folder
    set copy [file join $folder project]
    file mkdir $copy
    foreach part {bin lib layout models designs specs tests} {
        file copy [file join $root $part] [file join $copy $part]
    }
    exec [info nameofexecutable] [file join $copy bin fesgate] size [file join $copy tests cases start trial.tcl] 2>@1
    set out [file join $copy build pfga_trial size]
    set channel [open [file join $out sizing.md] r]
    set text [read $channel]
    close $channel
    set sizes [sizing::read [file join $out sizing.tcl]]
    list [lmap heading {"## Starting sizes" "## Step 1:" "## Step 2:" "## Step 3:" "## Step 4:"} {
            expr {[string first "\n$heading" $text] >= 0}
        }] [file isfile [file join $out views pfga_core.spice]] [file isfile [file join $out views pfga_trial.spice]] \
        [file exists [file join $copy designs pfga_trial]] [dict get $sizes pw_tie] [dict get $sizes cf_units]
} -result {{1 1 1 1 1} 1 1 0 out 2}

cleanupTests
