package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach package {spec sizing sim vtc startup ac} {
    source [file join $root lib $package.tcl]
}

# Curves under tests/cases/ac hold one "frequency gain" pair a line after their # comment. The
# points are passed on as they stand, so that ac::band and not this reader meets a garbled line.
proc curve {name} {
    global root
    set channel [open [file join $root tests cases ac $name.txt] r]
    set text [read $channel]
    close $channel
    set points {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(#|$)} $line]} continue
        lappend points [regexp -all -inline {\S+} $line]
    }
    return $points
}

proc within {value expected fraction} {
    return [expr {abs($value - $expected) <= $fraction * abs($expected)}]
}

proc ratio {a b} {
    return [expr {max($a / $b, $b / $a)}]
}

proc band {name} {
    set band [ac::band [curve $name]]
    return [list [dict get $band gain_db] [dict get $band fl_hz] [dict get $band fh_hz]]
}

# BAND OF KNOWN CURVES
test ac-1.1 {the gain, f_L and f_H of a band-pass are found within 1 %} -body {
    lassign [band band_pass] gain fl fh
    list [within $gain 18.4 0.01] [within $fl 150 0.01] [within $fh 4e5 0.01]
} -result {1 1 1}

test ac-1.2 {of peaks of 20 dB at 100 Hz and 14 dB at 1 MHz the greater is taken} -body {
    lassign [band two_peaks_low_greater] gain fl fh
    list [within $gain 20 0.01] [within $fl 62.86 0.01] [within $fh 159.1 0.01]
} -result {1 1 1}

test ac-1.3 {of peaks of 14 dB at 100 Hz and 20 dB at 1 MHz the greater is taken} -body {
    lassign [band two_peaks_high_greater] gain fl fh
    list [within $gain 20 0.01] [within $fl 628.6e3 0.01] [within $fh 1.591e6 0.01]
} -result {1 1 1}

test ac-1.4 {a first point 3.01 dB below the peak gives f_L between it and the next} -body {
    lassign [band low_edge_past] gain fl fh
    list [within $gain 18.4 1e-9] [within $fl 10.077 0.001] [within $fh 29427 0.001]
} -result {1 1 1}

test ac-1.5 {three points with integer frequencies give both edges in log frequency} -body {
    lassign [band three_points] gain fl fh
    list [within $fl 547.72 0.001] [within $fh 2738.6 0.001]
} -result {1 1}

# CURVES WITHOUT A BAND
test ac-2.1 {a curve that stays within 3 dB down to its lowest frequency is an error} -body {
    band low_pass
} -returnCodes error -match glob -result "ac: the gain stays within 3.0 dB of its peak of 18.40 dB at * Hz up to the lowest frequency of the sweep"

test ac-2.2 {a curve that stays within 3 dB up to its highest frequency is an error} -body {
    band high_pass
} -returnCodes error -match glob -result "ac: the gain stays within 3.0 dB of its peak of 18.40 dB at * Hz up to the highest frequency of the sweep"

test ac-2.3 {a first point 2.99 dB below the peak is an error} -body {
    band low_edge_short
} -returnCodes error -result "ac: the gain stays within 3.0 dB of its peak of 18.40 dB at 100 Hz up to the lowest frequency of the sweep"

test ac-2.4 {a garbled gain is an error} -body {
    band garbled_value
} -returnCodes error -result "ac: the curve holds '13.2q', not a number"

test ac-2.5 {a gain of nan is an error} -body {
    band nan_gain
} -returnCodes error -result "ac: the curve holds 'nan', not a number"

test ac-2.6 {a point without its gain is an error} -body {
    band missing_gain
} -returnCodes error -result "ac: the curve holds '100', not a point"

test ac-2.7 {a frequency that falls is an error} -body {
    band falling_frequency
} -returnCodes error -result "ac: the frequency of the curve does not rise at 100 Hz"

test ac-2.8 {a curve of two points is an error} -body {
    band two_points
} -returnCodes error -result "ac: the curve has 2 points"

test ac-2.9 {a frequency of zero is an error} -body {
    ac::band {{0 12.4} {1000 18.4} {7500 12.4}}
} -returnCodes error -result "ac: the curve holds the frequency 0 Hz, which is not positive"

# FIGURES OF THE SWEEP
test ac-3.1 {the figures of three points give the curve in order} -body {
    ac::curve {points 3 frequency_0 300 gain_0 12.4 frequency_1 1000 gain_1 18.4 frequency_2 7500 gain_2 12.4}
} -result {{300 12.4} {1000 18.4} {7500 12.4}}

test ac-3.2 {a missing gain is an error} -body {
    ac::curve {points 3 frequency_0 300 gain_0 12.4 frequency_1 1000 frequency_2 7500 gain_2 12.4}
} -returnCodes error -result "ac: figure gain_1 is missing from the sweep"

test ac-3.3 {a missing count of points is an error} -body {
    ac::curve {frequency_0 300 gain_0 12.4}
} -returnCodes error -result "ac: figure points is missing from the sweep"

# START OF THE SWEEP
test ac-4.1 {the sweep starts at 1e-4 Hz, or two decades below a predicted f_L under 0.01 Hz} -body {
    lmap predicted {1 0.01 0.0099} {format %.3g [ac::first_frequency $predicted]}
} -result {0.0001 0.0001 9.9e-05}

test ac-4.2 {a predicted f_L of zero is an error} -body {
    ac::first_frequency 0.0
} -returnCodes error -result "ac: the predicted f_L is '0.0', not a positive frequency"

test ac-4.3 {a predicted f_L of Inf is an error} -body {
    ac::first_frequency Inf
} -returnCodes error -result "ac: the predicted f_L is 'Inf', not a positive frequency"

# TESTBENCH EXIT
test ac-6.1 {the testbench exits non-zero when its netlist is missing} -setup {
    set folder [file join $root build test ac_missing]
    file delete -force $folder
    file mkdir $folder
} -body {
    set code [catch {exec env SIGNOFF_DIR=$folder SIGNOFF_HEADER=[file join $folder header.spice] \
        SIGNOFF_NETLIST=[file join $folder none.spice] SIGNOFF_CORNER=tt_27 SIGNOFF_VDD=1.2 SIGNOFF_SEED=1 \
        tclsh [file join $root bin ac] [file join $root specs spike.tcl]} message]
    list $code [string match "*none.spice*" $message]
} -result {1 1}

# HAND CHECK AT TT_27
# The schematic netlist at tt_27 through the testbench's own procs, against g_m of the devices from
# a .op at the same point, with the project's gmin
set spec [spec::read [file join $root specs spike.tcl]]
set sizes [sizing::read [file join $root designs pfga_spike sizing.tcl]]
set supply [dict get $spec supply]
set schematic [file join $root designs pfga_spike pfga_spike.spice]
set folder [file join $root build test ac_hand]
file delete -force $folder
file mkdir $folder
lassign [sim::corner tt_27] process temperature
set header [file join $folder header.spice]
set channel [open $header w]
puts $channel "[sim::model_lines $process][junction::model_lines].temp $temperature\n.options gmin=$sim::gmin"
close $channel

# The p-well junction as sizing predicts it from the committed sizes, since the schematic has no layout
set env(FESGATE_PW2DN) [file join $folder pw2dn.spice]
sizing::write_junction $env(FESGATE_PW2DN) $sizes

set channel [open $schematic r]
set capacitance [startup::capacitances [read $channel] pfga_spike]
close $channel
set load [spec::scaled [dict get $spec load]]

set device @m.xdut.xcore.x%s.msky130_fd_pr__%s_01v8_lvt\[gm\]
set op_deck "* transconductances of pfga_spike at tt_27
.include \"$header\"
.include \"$schematic\"
vss vss 0 0
vdd vdd vss $supply
vb vb vss [dict get $sizes vb]
vinp inp vss 0
xdut inp out vb vdd vss pfga_spike
cload out vss [dict get $spec load]

.control
op
let shift = -v(xdut.in)
alter vss dc = shift
op
let gm_mn1 = [format $device mn1 nfet]
let gm_mp1 = [format $device mp1 pfet]
let gm_mn2 = [format $device mn2 nfet]
let cgg_mn1 = [string map {gm cgg} [format $device mn1 nfet]]
let cgg_mp1 = [string map {gm cgg} [format $device mp1 pfet]]
print gm_mn1
print gm_mp1
print gm_mn2
print cgg_mn1
print cgg_mp1
.endc
.end
"
set transconductance [sim::run [file join $folder op] $op_deck [dict get $spec seed] {gm_mn1 gm_mp1 gm_mn2 cgg_mn1 cgg_mp1}]
set figures [ac::run $spec $sizes $folder $header $schematic [dict get $spec seed] tt_27 $supply]

set pi [expr {acos(-1)}]
set cin [dict get $capacitance cin]
set cf [dict get $capacitance cf]
set fl_hand [expr {[dict get $transconductance gm_mn2] / (2 * $pi * $cf)}]
set fh_hand [expr {([dict get $transconductance gm_mn1] + [dict get $transconductance gm_mp1]) * $cf / (2 * $pi * $cin * $load)}]
set cg [expr {[dict get $transconductance cgg_mn1] + [dict get $transconductance cgg_mp1]}]
set feedback [expr {$cf / ($cin + $cf + $cg)}]
set fh_loaded [expr {([dict get $transconductance gm_mn1] + [dict get $transconductance gm_mp1]) * $feedback \
    / (2 * $pi * ($load + $cf * (1 - $feedback)))}]
puts "ac: tt_27 schematic: g_m MN1 [format %.4e [dict get $transconductance gm_mn1]] S,\
    MP1 [format %.4e [dict get $transconductance gm_mp1]] S, MN2 [format %.4e [dict get $transconductance gm_mn2]] S,\
    C_IN [format %.2f [expr {$cin * 1e15}]] fF, C_F [format %.2f [expr {$cf * 1e15}]] fF, A [format %.2f [dict get $figures gain_inverter]]"
puts "ac: tt_27 schematic: f_L [format %.2f [dict get $figures fl_hz]] Hz by .ac, [format %.2f $fl_hand] Hz by hand,\
    [format %.2f [dict get $figures fl_pred_hz]] Hz predicted; f_H [format %.0f [dict get $figures fh_hz]] Hz by .ac,\
    [format %.0f $fh_hand] Hz by hand, [format %.0f $fh_loaded] Hz by hand with C_G [format %.1f [expr {$cg * 1e15}]] fF\
    and the load of C_F; gain [format %.3f [dict get $figures gain_ac_db]] dB"

# In the runs of the starting sizes and of the step 3 sizes the hand f_L lay 15 to 17 % above .ac,
# as the C_IN / (A C_F) of about 0.15 that it leaves out gives at A = 65 to 69. The hand f_H of
# ac-5.2 leaves out C_F and the inverter's gate capacitance in the feedback factor and C_F in
# series as load on out. It lay 13 % above .ac with the inverter 1 um long, 32 % above with it
# 8 um long, 44 % above with C_F at two units and 64 % above with the inverter sized for noise
# (821 fF of gate), past the case's 30 %. The prediction and .ac
# solve the same equation at node in, but for the gate capacitance of MN2 and the capacitance of
# MN2's p-well junction (22.7 fF at tt_27) between out and in, which the prediction leaves out, and
# reading f_L 3.0 dB down in place of the pole moves it by 0.24 %.
test ac-5.1 {f_L by .ac at tt_27 lies within 30 % of g_m(MN2) / (2 pi C_F)} -body {
    expr {[ratio [dict get $figures fl_hz] $fl_hand] < 1.3}
} -result 1

test ac-5.2 {f_H by .ac at tt_27 lies within 30 % of (g_m(MN1) + g_m(MP1)) C_F / (2 pi C_IN C_L)} -body {
    expr {[ratio [dict get $figures fh_hz] $fh_hand] < 1.3}
} -result 1

# With the gate capacitance of the inverter (cgg of MN1 and MP1 from the .op) in the feedback
# factor, and C_F in series as load on out, the hand f_H lies closer, and a bound of 20 % still
# fails a factor of 2 either way.
test ac-5.4 {f_H by .ac at tt_27 lies within 20 % of g_m beta / (2 pi (C_L + C_F (1 - beta))), beta = C_F / (C_IN + C_F + C_G)} -body {
    expr {[ratio [dict get $figures fh_hz] $fh_loaded] < 1.2}
} -result 1

test ac-5.3 {the predicted f_L at tt_27 lies within 2 % of f_L by .ac} -body {
    expr {[dict get $figures fl_pred_ratio] < 1.02}
} -result 1

cleanupTests
